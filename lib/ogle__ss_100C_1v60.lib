library ("ogle__ss_100C_1v60") {
    define(violation_delay_degrade_pct,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.00000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    voltage_map("VPWR", 1.6000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.6000000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 100.00000000;
    nom_voltage : 1.6000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    cell ("og_sdfso_4") {
        leakage_power () {
            value : 0.0513433600;
            when : "!CLK&!D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0578310400;
            when : "!CLK&!D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0513657600;
            when : "!CLK&!D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0578489600;
            when : "!CLK&!D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0466494400;
            when : "!CLK&!D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0531296000;
            when : "!CLK&!D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0522868800;
            when : "!CLK&!D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0572580800;
            when : "!CLK&!D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0531443200;
            when : "!CLK&D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0581113600;
            when : "!CLK&D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0531390400;
            when : "!CLK&D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0581011200;
            when : "!CLK&D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0502028800;
            when : "!CLK&D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0566913600;
            when : "!CLK&D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0510603200;
            when : "!CLK&D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0560313600;
            when : "!CLK&D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0508396800;
            when : "CLK&!D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0596288000;
            when : "CLK&!D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0508606400;
            when : "CLK&!D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0596448000;
            when : "CLK&!D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0462092800;
            when : "CLK&!D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0550006400;
            when : "CLK&!D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0495593600;
            when : "CLK&!D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0568252800;
            when : "CLK&!D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0504147200;
            when : "CLK&D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0576772800;
            when : "CLK&D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0504019200;
            when : "CLK&D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0576790400;
            when : "CLK&D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0497448000;
            when : "CLK&D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0585323200;
            when : "CLK&D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0483321600;
            when : "CLK&D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0556020800;
            when : "CLK&D&SE&SI&Q";
        }
        area : 32.5312000000;
        cell_footprint : "og_sdfso";
        cell_leakage_power : 0.0537858650;
        dont_touch : false;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SE) | (SE&SI)";
        }
        pin ("CLK") {
            capacitance : 0.0018821394;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0018805162;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0144571120, 0.0143830640, 0.0142638240, 0.0141294560, 0.0140313760, 0.0142666320, 0.0154237600");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0105971360, 0.0105514160, 0.0104393040, 0.0101883520, 0.0100026400, 0.0103077760, 0.0115905680");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018837625;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.4071258295, 4.1666666667, 8.3333333333");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.3297323442, 4.1666666667, 8.3333333333");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("D") {
            capacitance : 0.0024233281;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0024229563;
            max_transition : 1.5000000000;
            nextstate_type : "data";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0024237000;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.3854893697, 1.2690603737, 1.8455556741", \
                        "-0.0469999217, 0.8214132590, 1.3973892875", \
                        "-0.1734101365, 0.6864507669, 1.2628345766");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.2601787000, 0.7825387970, 0.9930423451", \
                        "0.0310499642, 0.5027802773, 0.6870743560", \
                        "0.0203570131, 0.4861554106, 0.6627132238");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.1725781000, -0.8963244807, -1.2945200391", \
                        "0.1622589715, -0.6670921759, -1.1910845584", \
                        "0.2688797287, -0.5550868873, -1.0973551995");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.1428359686, -0.5912641999, -0.7199174910", \
                        "0.0181707141, -0.4347178989, -0.5968758317", \
                        "0.0189616021, -0.4332277043, -0.5957903046");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("SE") {
            capacitance : 0.0044759787;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0044672950;
            max_transition : 1.5000000000;
            nextstate_type : "scan_enable";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0044846625;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.4098057276, 1.2709740352, 1.8405063362", \
                        "0.1172175889, 0.8276235547, 1.3966163376", \
                        "0.1065246377, 0.7628882613, 1.2641758101");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.8123789492, 1.1221874102, 1.5265167800", \
                        "0.3685242852, 0.8463472278, 1.2225348876", \
                        "0.2400920534, 0.8308858334, 1.1976536944");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.1951839605, -0.8858069437, -1.2606791750", \
                        "0.1396531110, -0.6782505212, -1.0994357175", \
                        "0.2462738682, -0.5776927478, -1.0982683360");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.2374214686, -0.6701295381, -0.6895132047", \
                        "-0.0910101716, -0.4409345289, -0.4643777294", \
                        "-0.0934989073, -0.3454531653, -0.3655218608");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("SI") {
            capacitance : 0.0017977484;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0017848656;
            max_transition : 1.5000000000;
            nextstate_type : "scan_in";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018106312;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.8212527533, 1.6352854879, 2.2535988196", \
                        "0.3802455744, 1.1986941575, 1.8182580713", \
                        "0.2554376756, 1.0733118533, 1.6956331803");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.4048254497, 1.0872687402, 1.4968136352", \
                        "0.1641265211, 0.8274292946, 1.2114925861", \
                        "0.1571579754, 0.8182820889, 1.1978134220");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.3712340402, -1.0949804209, -1.5865093126", \
                        "-0.1865058199, -0.9877449706, -1.5699365304", \
                        "-0.1028087227, -0.9075535142, -1.5004122562");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.2555384089, -0.8973531523, -1.2466121781", \
                        "-0.1085854137, -0.7592516020, -1.1302475154", \
                        "-0.1116237438, -0.7652270217, -1.1370652600");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2("0.0005000000, 0.0018175340, 0.0066068610, 0.0240163900, 0.0873012300, 0.3173460000, 1.1535740000");
                    values("0.0373798240, 0.0358298656, 0.0301443232, 0.0087946720, -0.0713447520, -0.3654235360, -1.4356912160", \
                        "0.0373745040, 0.0358235856, 0.0301158032, 0.0087701520, -0.0713535920, -0.3653979760, -1.4356176560", \
                        "0.0373664560, 0.0358161776, 0.0301159152, 0.0087659440, -0.0713866000, -0.3654282640, -1.4356317840", \
                        "0.0374266880, 0.0358810496, 0.0301783872, 0.0088335360, -0.0713671680, -0.3654112320, -1.4355718720", \
                        "0.0375644000, 0.0360107616, 0.0303087392, 0.0089597280, -0.0711820960, -0.3652829600, -1.4353743200", \
                        "0.0375963840, 0.0360406656, 0.0303368832, 0.0089944320, -0.0711397120, -0.3653412160, -1.4353634560", \
                        "0.0377332720, 0.0361837936, 0.0304830512, 0.0091348400, -0.0709637840, -0.3651371280, -1.4353486480");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2("0.0005000000, 0.0018175340, 0.0066068610, 0.0240163900, 0.0873012300, 0.3173460000, 1.1535740000");
                    values("0.0394791840, 0.0412674656, 0.0476780832, 0.0705713120, 0.1525245280, 0.4475007840, 1.5176652640", \
                        "0.0394820240, 0.0412621456, 0.0476748432, 0.0705565520, 0.1524646480, 0.4475321040, 1.5176629840", \
                        "0.0394747760, 0.0412523376, 0.0476717552, 0.0705837040, 0.1523895600, 0.4475498160, 1.5176950960", \
                        "0.0394468480, 0.0412237696, 0.0476363072, 0.0704991360, 0.1523509120, 0.4475639680, 1.5176740480", \
                        "0.0393890400, 0.0411674016, 0.0475840992, 0.0704693280, 0.1524518240, 0.4474664800, 1.5177637600", \
                        "0.0391539840, 0.0409429056, 0.0473527232, 0.0702310720, 0.1522410880, 0.4469741440, 1.5177306240", \
                        "0.0389195120, 0.0407079536, 0.0471136112, 0.0700153200, 0.1518622960, 0.4469601520, 1.5172478320");
                }
            }
            max_capacitance : 1.1535700000;
            max_transition : 4.7222010000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0018175300, 0.0066068600, 0.0240164000, 0.0873012000, 0.3173460000, 1.1535700000");
                    values("0.4981047667, 0.5032339667, 0.5180440667, 0.5549590667, 0.6474821667, 0.9358282667, 1.9707326667", \
                        "0.5059641500, 0.5110551500, 0.5258451500, 0.5625638500, 0.6547884500, 0.9432049500, 1.9779577500", \
                        "0.5278622500, 0.5329593500, 0.5477944500, 0.5846487500, 0.6769608500, 0.9651152500, 1.9998002500", \
                        "0.5876907333, 0.5927873333, 0.6076446333, 0.6445618333, 0.7372515333, 1.0239958333, 2.0605558333", \
                        "0.7046895000, 0.7098185000, 0.7246505000, 0.7615775000, 0.8542835000, 1.1419075000, 2.1757175000", \
                        "0.8910710000, 0.8961620000, 0.9110220000, 0.9479530000, 1.0407120000, 1.3302380000, 2.3618430000", \
                        "1.1319783333, 1.1370813333, 1.1519433333, 1.1888543333, 1.2814813333, 1.5700463333, 2.6022053333");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0018175300, 0.0066068600, 0.0240164000, 0.0873012000, 0.3173460000, 1.1535700000");
                    values("0.5153612667, 0.5217222667, 0.5412722667, 0.5983583667, 0.7841240667, 1.4446146667, 3.8423086667", \
                        "0.5232697500, 0.5296296500, 0.5490791500, 0.6055779500, 0.7914237500, 1.4521077500, 3.8485227500", \
                        "0.5449960500, 0.5513799500, 0.5708854500, 0.6277962500, 0.8130049500, 1.4739742500, 3.8697942500", \
                        "0.6041956333, 0.6105797333, 0.6301197333, 0.6871429333, 0.8721488333, 1.5331098333, 3.9291928333", \
                        "0.7221545000, 0.7285435000, 0.7480845000, 0.8051245000, 0.9912465000, 1.6479545000, 4.0464075000", \
                        "0.9119400000, 0.9183300000, 0.9378830000, 0.9948990000, 1.1810690000, 1.8367240000, 4.2316720000", \
                        "1.1696303333, 1.1760263333, 1.1955903333, 1.2526193333, 1.4386783333, 2.0978453333, 4.4891853333");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0018175300, 0.0066068600, 0.0240164000, 0.0873012000, 0.3173460000, 1.1535700000");
                    values("0.0316338000, 0.0347191000, 0.0444442000, 0.0740157000, 0.1735000000, 0.5531029000, 1.9723670000", \
                        "0.0316259000, 0.0346877000, 0.0443474000, 0.0740130000, 0.1733207000, 0.5539048000, 1.9730180000", \
                        "0.0316434000, 0.0347091000, 0.0444387000, 0.0740331000, 0.1733464000, 0.5541815000, 1.9730740000", \
                        "0.0316474000, 0.0346752000, 0.0443980000, 0.0740426000, 0.1732748000, 0.5541837000, 1.9720160000", \
                        "0.0316410000, 0.0347200000, 0.0443990000, 0.0740760000, 0.1734770000, 0.5539410000, 1.9722180000", \
                        "0.0316380000, 0.0346830000, 0.0444050000, 0.0740660000, 0.1731980000, 0.5531850000, 1.9697640000", \
                        "0.0316610000, 0.0347530000, 0.0443990000, 0.0740600000, 0.1733460000, 0.5540480000, 1.9689540000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0018175300, 0.0066068600, 0.0240164000, 0.0873012000, 0.3173460000, 1.1535700000");
                    values("0.0375691000, 0.0424844000, 0.0608470000, 0.1271641000, 0.3798425000, 1.3156666000, 4.7152170000", \
                        "0.0374959000, 0.0427032000, 0.0608499000, 0.1273805000, 0.3803906000, 1.3158743000, 4.7222010000", \
                        "0.0375705000, 0.0426687000, 0.0607731000, 0.1272727000, 0.3798063000, 1.3158927000, 4.7210760000", \
                        "0.0375288000, 0.0426763000, 0.0608286000, 0.1274151000, 0.3803826000, 1.3158740000, 4.7204640000", \
                        "0.0374330000, 0.0424840000, 0.0608400000, 0.1271770000, 0.3803900000, 1.3149120000, 4.7188680000", \
                        "0.0376010000, 0.0427340000, 0.0608750000, 0.1272140000, 0.3802060000, 1.3156680000, 4.7211850000", \
                        "0.0376620000, 0.0427770000, 0.0609050000, 0.1273080000, 0.3802770000, 1.3158990000, 4.7220040000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
        pin ("SO") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2("0.0005000000, 0.0014867630, 0.0044209300, 0.0131457500, 0.0390892400, 0.1162329000, 0.3456215000");
                    values("0.0000000000, -0.0011918528, -0.0048499904, -0.0159666240, -0.0491655360, -0.1476465600, -0.4414408000", \
                        "0.0000000000, -0.0011964928, -0.0048520704, -0.0159757440, -0.0491506560, -0.1475859200, -0.4412627200", \
                        "0.0000000000, -0.0011908928, -0.0048427904, -0.0158882240, -0.0491744960, -0.1475564800, -0.4413104000", \
                        "0.0000000000, -0.0011888128, -0.0048477504, -0.0159149440, -0.0491559360, -0.1475616000, -0.4412219200", \
                        "0.0000000000, -0.0012003328, -0.0048547904, -0.0159527040, -0.0491834560, -0.1477388800, -0.4411569600", \
                        "0.0000000000, -0.0011966528, -0.0048475904, -0.0158968640, -0.0490848960, -0.1477000000, -0.4412000000", \
                        "0.0000000000, -0.0011888128, -0.0048434304, -0.0158840640, -0.0491479360, -0.1478467200, -0.4412753600");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2("0.0005000000, 0.0014867630, 0.0044209300, 0.0131457500, 0.0390892400, 0.1162329000, 0.3456215000");
                    values("0.0000000000, 0.0013147072, 0.0051476096, 0.0159984960, 0.0447683840, 0.1225118400, 0.3494843200", \
                        "0.0000000000, 0.0013092672, 0.0051511296, 0.0160391360, 0.0450357440, 0.1232715200, 0.3496696000", \
                        "0.0000000000, 0.0013086272, 0.0051372096, 0.0163080960, 0.0458123840, 0.1244100800, 0.3517873600", \
                        "0.0000000000, 0.0013070272, 0.0051543296, 0.0162813760, 0.0471867840, 0.1278441600, 0.3555606400", \
                        "0.0000000000, 0.0013067072, 0.0051455296, 0.0165096960, 0.0490951040, 0.1349340800, 0.3670713600", \
                        "0.0000000000, 0.0013142272, 0.0051591296, 0.0163133760, 0.0497923840, 0.1443936000, 0.3910188800", \
                        "0.0000000000, 0.0013113472, 0.0051655296, 0.0163756160, 0.0499298240, 0.1484476800, 0.4241161600");
                }
            }
            max_capacitance : 0.3456220000;
            max_transition : 14.3396690000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014867600, 0.0044209300, 0.0131458000, 0.0390892000, 0.1162330000, 0.3456220000");
                    values("0.5248534667, 0.5439001667, 0.5824274667, 0.6675832667, 0.8927362667, 1.5535796667, 3.5189746667", \
                        "0.5326986500, 0.5517742500, 0.5902083500, 0.6747470500, 0.9000992500, 1.5609267500, 3.5263467500", \
                        "0.5545869500, 0.5736575500, 0.6121643500, 0.6972107500, 0.9215642500, 1.5829642500, 3.5484062500", \
                        "0.6144117333, 0.6334745333, 0.6720166333, 0.7571523333, 0.9823798333, 1.6424018333, 3.6088358333", \
                        "0.7314395000, 0.7504795000, 0.7890305000, 0.8741985000, 1.0997435000, 1.7579415000, 3.7239955000", \
                        "0.9177860000, 0.9368530000, 0.9753930000, 1.0605780000, 1.2863940000, 1.9474380000, 3.9096750000", \
                        "1.1586983333, 1.1777653333, 1.2163083333, 1.3014573333, 1.5269933333, 2.1865313333, 4.1495013333");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014867600, 0.0044209300, 0.0131458000, 0.0390892000, 0.1162330000, 0.3456220000");
                    values("0.5731678667, 0.6071592667, 0.6977436667, 0.9583582667, 1.7260466667, 4.0033826667, 10.7722866667", \
                        "0.5810733500, 0.6150563500, 0.7054296500, 0.9656407500, 1.7333017500, 4.0106067500, 10.7797527500", \
                        "0.6028034500, 0.6368092500, 0.7273210500, 0.9877042500, 1.7551202500, 4.0324302500, 10.8014282500", \
                        "0.6619981333, 0.6960170333, 0.7866036333, 1.0471058333, 1.8128208333, 4.0916108333, 10.8607908333", \
                        "0.7799535000, 0.8139755000, 0.9045575000, 1.1652945000, 1.9321565000, 4.2050485000, 10.9769325000", \
                        "0.9697610000, 1.0037790000, 1.0943740000, 1.3550360000, 2.1232000000, 4.3973170000, 11.1618250000", \
                        "1.2274973333, 1.2615143333, 1.3520963333, 1.6127413333, 2.3809073333, 4.6558483333, 11.4210333333");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014867600, 0.0044209300, 0.0131458000, 0.0390892000, 0.1162330000, 0.3456220000");
                    values("0.0472092000, 0.0588073000, 0.0875643000, 0.1771438000, 0.4655749000, 1.3513315000, 3.9872480000", \
                        "0.0472681000, 0.0588391000, 0.0874929000, 0.1771404000, 0.4655272000, 1.3512995000, 3.9879210000", \
                        "0.0472889000, 0.0588470000, 0.0875260000, 0.1772271000, 0.4656265000, 1.3513770000, 3.9888930000", \
                        "0.0472926000, 0.0588335000, 0.0874994000, 0.1772316000, 0.4656079000, 1.3513760000, 3.9905670000", \
                        "0.0472070000, 0.0587980000, 0.0875550000, 0.1771370000, 0.4655580000, 1.3504040000, 3.9885240000", \
                        "0.0472860000, 0.0588460000, 0.0874940000, 0.1772420000, 0.4654330000, 1.3514000000, 3.9904180000", \
                        "0.0472980000, 0.0588340000, 0.0875110000, 0.1771590000, 0.4656100000, 1.3511420000, 3.9893540000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014867600, 0.0044209300, 0.0131458000, 0.0390892000, 0.1162330000, 0.3456220000");
                    values("0.0821113000, 0.1180515000, 0.2320927000, 0.5901478000, 1.6625470000, 4.8530130000, 14.3366010000", \
                        "0.0821075000, 0.1180342000, 0.2321570000, 0.5901590000, 1.6626160000, 4.8529180000, 14.3376630000", \
                        "0.0821064000, 0.1180652000, 0.2321122000, 0.5901580000, 1.6625510000, 4.8528920000, 14.3378110000", \
                        "0.0821225000, 0.1180729000, 0.2321248000, 0.5901649000, 1.6624460000, 4.8528940000, 14.3378140000", \
                        "0.0821380000, 0.1180680000, 0.2321280000, 0.5900200000, 1.6626090000, 4.8530340000, 14.3376830000", \
                        "0.0821410000, 0.1180380000, 0.2321480000, 0.5900680000, 1.6626140000, 4.8528930000, 14.3396690000", \
                        "0.0821650000, 0.1180630000, 0.2321090000, 0.5900880000, 1.6625770000, 4.8530040000, 14.3380200000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
        test_cell () {
            ff ("IQ","IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("SE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
            pin ("SI") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("Q") {
                direction : "output";
                function : "IQ";
            }
            pin ("SO") {
                direction : "output";
                function : "IQ";
                signal_type : "test_scan_out";
            }
        }
    }
}
