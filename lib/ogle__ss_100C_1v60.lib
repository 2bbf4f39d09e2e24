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
            value : 0.0513464000;
            when : "!CLK&!D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0578292800;
            when : "!CLK&!D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0513604800;
            when : "!CLK&!D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0578465600;
            when : "!CLK&!D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0466433600;
            when : "!CLK&!D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0531280000;
            when : "!CLK&!D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0522836800;
            when : "!CLK&!D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0572540800;
            when : "!CLK&!D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0531424000;
            when : "!CLK&D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0581091200;
            when : "!CLK&D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0531334400;
            when : "!CLK&D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0581057600;
            when : "!CLK&D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0502025600;
            when : "!CLK&D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0566883200;
            when : "!CLK&D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0510507200;
            when : "!CLK&D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0560201600;
            when : "!CLK&D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0508348800;
            when : "CLK&!D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0596254400;
            when : "CLK&!D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0508540800;
            when : "CLK&!D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0596443200;
            when : "CLK&!D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0462048000;
            when : "CLK&!D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0549947200;
            when : "CLK&!D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0495558400;
            when : "CLK&!D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0568238400;
            when : "CLK&!D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0504102400;
            when : "CLK&D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0576814400;
            when : "CLK&D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0504012800;
            when : "CLK&D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0576768000;
            when : "CLK&D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0497396800;
            when : "CLK&D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0585257600;
            when : "CLK&D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0483214400;
            when : "CLK&D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0555939200;
            when : "CLK&D&SE&SI&Q";
        }
        area : 32.5312000000;
        cell_footprint : "og_sdfso";
        cell_leakage_power : 0.0537822750;
        dont_touch : false;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SE) | (SE&SI)";
        }
        pin ("CLK") {
            capacitance : 0.0018821247;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0018805056;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0144571120, 0.0143830640, 0.0142638240, 0.0141294560, 0.0140313760, 0.0142666320, 0.0154237760");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0105971280, 0.0105514160, 0.0104393040, 0.0101883600, 0.0100026400, 0.0103077840, 0.0115905760");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018837437;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.4071209751, 4.1666666667, 8.3333333333");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.3297285323, 4.1666666667, 8.3333333333");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("D") {
            capacitance : 0.0024233319;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0024229575;
            max_transition : 1.5000000000;
            nextstate_type : "data";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0024237063;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.3854850837, 1.2690619089, 1.8455455595", \
                        "-0.0469997204, 0.8214133520, 1.3973875161", \
                        "-0.1734114722, 0.6864479601, 1.2628344873");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.2601787000, 0.7825515648, 0.9930163612", \
                        "0.0310492540, 0.5027794333, 0.6870368928", \
                        "0.0203740603, 0.4861550405, 0.6627116174");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.1725781000, -0.8963263692, -1.2945399902", \
                        "0.1622596053, -0.6670928489, -1.1910863601", \
                        "0.2688698882, -0.5550808701, -1.0973511569");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.1428357829, -0.5911258568, -0.7198889725", \
                        "0.0181735310, -0.4347172553, -0.5968753389", \
                        "0.0189552684, -0.4332170220, -0.5957901959");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("SE") {
            capacitance : 0.0044759644;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0044673288;
            max_transition : 1.5000000000;
            nextstate_type : "scan_enable";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0044846000;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.4098380307, 1.2710147768, 1.8405210302", \
                        "0.1172484516, 0.8276503028, 1.3966449789", \
                        "0.1065732579, 0.7629050126, 1.2642075500");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.8123522846, 1.1223134312, 1.5266470640", \
                        "0.3685438109, 0.8464791534, 1.2226747754", \
                        "0.2400680395, 0.8310071198, 1.1977962484");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.1949278558, -0.8857461371, -1.2607077634", \
                        "0.1399098495, -0.6782646565, -1.0994502182", \
                        "0.2465201324, -0.5774306259, -1.0982831030");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.2375158829, -0.6701305482, -0.6895132148", \
                        "-0.0911377094, -0.4409552381, -0.4643978980", \
                        "-0.0935096712, -0.3454729342, -0.3655400074");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("SI") {
            capacitance : 0.0017977516;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0017848656;
            max_transition : 1.5000000000;
            nextstate_type : "scan_in";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018106375;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.8212909526, 1.6352872584, 2.2536060958", \
                        "0.3802305578, 1.1986939196, 1.8182614767", \
                        "0.2554360210, 1.0733113350, 1.6956327996");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.4048732011, 1.0872701698, 1.4968160117", \
                        "0.1641558309, 0.8274315148, 1.2114959494", \
                        "0.1571862272, 0.8182874825, 1.1978180479");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.3712400521, -1.0949883213, -1.5865352756", \
                        "-0.1865065203, -0.9877472490, -1.5699408090", \
                        "-0.1029319505, -0.9075410761, -1.5004113916");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.2554524789, -0.8969957093, -1.2464826361", \
                        "-0.1087022664, -0.7592578318, -1.1302508147", \
                        "-0.1116526230, -0.7652344358, -1.1370705862");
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
                    values("0.0373799920, 0.0358300336, 0.0301443312, 0.0087924400, -0.0713529040, -0.3654340880, -1.4357190480", \
                        "0.0373745040, 0.0358237456, 0.0301158032, 0.0087679120, -0.0713625520, -0.3654077360, -1.4356368560", \
                        "0.0373664560, 0.0358163376, 0.0301160752, 0.0087633840, -0.0714016400, -0.3654399440, -1.4356365840", \
                        "0.0374266800, 0.0358813616, 0.0301786992, 0.0088312880, -0.0713758160, -0.3654211600, -1.4355352400", \
                        "0.0375644000, 0.0360109216, 0.0303088992, 0.0089566880, -0.0711902560, -0.3652964000, -1.4354063200", \
                        "0.0375963760, 0.0360406576, 0.0303368752, 0.0089931440, -0.0711478800, -0.3653501840, -1.4353761040", \
                        "0.0377332640, 0.0361837856, 0.0304833632, 0.0091340320, -0.0709778720, -0.3651496160, -1.4353593760");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2("0.0005000000, 0.0018175340, 0.0066068610, 0.0240163900, 0.0873012300, 0.3173460000, 1.1535740000");
                    values("0.0394791920, 0.0412674736, 0.0476779312, 0.0705687600, 0.1525117360, 0.4474767920, 1.5176332720", \
                        "0.0394821840, 0.0412621456, 0.0476745232, 0.0705543120, 0.1524534480, 0.4475113040, 1.5176309840", \
                        "0.0394747760, 0.0412523376, 0.0476714352, 0.0705811440, 0.1523783600, 0.4475258160, 1.5176470960", \
                        "0.0394468400, 0.0412237616, 0.0476359792, 0.0704965680, 0.1523413040, 0.4475399600, 1.5176420400", \
                        "0.0393890400, 0.0411674016, 0.0475836192, 0.0704667680, 0.1524406240, 0.4474440800, 1.5177317600", \
                        "0.0391538160, 0.0409428976, 0.0473523952, 0.0702285040, 0.1522298800, 0.4469517360, 1.5176986160", \
                        "0.0389195040, 0.0407079456, 0.0471132832, 0.0700127520, 0.1518510880, 0.4469361440, 1.5172318240");
                }
            }
            max_capacitance : 1.1535700000;
            max_transition : 4.7315890000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0018175300, 0.0066068600, 0.0240164000, 0.0873012000, 0.3173460000, 1.1535700000");
                    values("0.4981191667, 0.5032586667, 0.5180928667, 0.5550537667, 0.6476889667, 0.9364229667, 1.9727486667", \
                        "0.5059784500, 0.5110800500, 0.5258946500, 0.5626578500, 0.6549944500, 0.9438011500, 1.9799787500", \
                        "0.5278764500, 0.5329842500, 0.5478433500, 0.5847434500, 0.6771679500, 0.9657152500, 2.0017702500", \
                        "0.5877048333, 0.5928121333, 0.6076947333, 0.6446565333, 0.7374579333, 1.0245938333, 2.0625418333", \
                        "0.7047045000, 0.7098445000, 0.7247005000, 0.7616725000, 0.8544895000, 1.1424935000, 2.1777345000", \
                        "0.8910850000, 0.8961870000, 0.9110720000, 0.9480490000, 1.0409180000, 1.3308270000, 2.3638400000", \
                        "1.1319933333, 1.1371073333, 1.1519943333, 1.1889503333, 1.2816893333, 1.5706333333, 2.6042053333");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0018175300, 0.0066068600, 0.0240164000, 0.0873012000, 0.3173460000, 1.1535700000");
                    values("0.5153757667, 0.5217468667, 0.5413183667, 0.5984517667, 0.7843286667, 1.4453356667, 3.8451466667", \
                        "0.5232847500, 0.5296540500, 0.5491252500, 0.6056694500, 0.7916397500, 1.4525867500, 3.8528657500", \
                        "0.5450106500, 0.5514042500, 0.5709316500, 0.6278885500, 0.8132285500, 1.4748252500, 3.8725452500", \
                        "0.6042101333, 0.6106042333, 0.6301659333, 0.6872346333, 0.8723548333, 1.5336168333, 3.9320268333", \
                        "0.7221695000, 0.7285685000, 0.7481305000, 0.8052175000, 0.9914565000, 1.6488505000, 4.0492235000", \
                        "0.9119550000, 0.9183540000, 0.9379290000, 0.9949900000, 1.1812830000, 1.8374740000, 4.2343730000", \
                        "1.1696453333, 1.1760523333, 1.1956373333, 1.2527113333, 1.4389223333, 2.0985373333, 4.4918343333");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0018175300, 0.0066068600, 0.0240164000, 0.0873012000, 0.3173460000, 1.1535700000");
                    values("0.0316351000, 0.0347214000, 0.0444636000, 0.0741515000, 0.1740806000, 0.5552040000, 1.9805020000", \
                        "0.0316255000, 0.0346893000, 0.0443754000, 0.0741377000, 0.1738877000, 0.5560903000, 1.9812900000", \
                        "0.0316435000, 0.0347150000, 0.0444592000, 0.0741683000, 0.1739067000, 0.5564487000, 1.9816300000", \
                        "0.0316477000, 0.0346769000, 0.0444208000, 0.0741772000, 0.1738273000, 0.5564526000, 1.9806680000", \
                        "0.0316420000, 0.0347220000, 0.0444240000, 0.0742060000, 0.1740580000, 0.5562820000, 1.9803010000", \
                        "0.0316390000, 0.0346900000, 0.0444280000, 0.0741900000, 0.1738070000, 0.5552450000, 1.9771270000", \
                        "0.0316610000, 0.0347580000, 0.0444200000, 0.0741820000, 0.1739020000, 0.5563580000, 1.9775390000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0018175300, 0.0066068600, 0.0240164000, 0.0873012000, 0.3173460000, 1.1535700000");
                    values("0.0375709000, 0.0424953000, 0.0608871000, 0.1273696000, 0.3806670000, 1.3182831000, 4.7240670000", \
                        "0.0374909000, 0.0427089000, 0.0608872000, 0.1275622000, 0.3810889000, 1.3183192000, 4.7298330000", \
                        "0.0375722000, 0.0426792000, 0.0608164000, 0.1274728000, 0.3804356000, 1.3184389000, 4.7305830000", \
                        "0.0375317000, 0.0426813000, 0.0608640000, 0.1275894000, 0.3810705000, 1.3183460000, 4.7315890000", \
                        "0.0374370000, 0.0424940000, 0.0608800000, 0.1273810000, 0.3810820000, 1.3170120000, 4.7281790000", \
                        "0.0376030000, 0.0427400000, 0.0609140000, 0.1273760000, 0.3809460000, 1.3182780000, 4.7304130000", \
                        "0.0376640000, 0.0427830000, 0.0609410000, 0.1274720000, 0.3810220000, 1.3184640000, 4.7313890000");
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
                    values("0.0000000000, -0.0011920128, -0.0048503104, -0.0159669440, -0.0491660160, -0.1476472000, -0.4414425600", \
                        "0.0000000000, -0.0011964928, -0.0048520704, -0.0159760640, -0.0491797760, -0.1475860800, -0.4412630400", \
                        "0.0000000000, -0.0011908928, -0.0048429504, -0.0158885440, -0.0491752960, -0.1475558400, -0.4413113600", \
                        "0.0000000000, -0.0011886528, -0.0048479104, -0.0159138240, -0.0491565760, -0.1475619200, -0.4412219200", \
                        "0.0000000000, -0.0012003328, -0.0048549504, -0.0159533440, -0.0491847360, -0.1477392000, -0.4411572800", \
                        "0.0000000000, -0.0011966528, -0.0048475904, -0.0158971840, -0.0490852160, -0.1477004800, -0.4412004800", \
                        "0.0000000000, -0.0011886528, -0.0048435904, -0.0158842240, -0.0491482560, -0.1478478400, -0.4412755200");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2("0.0005000000, 0.0014867630, 0.0044209300, 0.0131457500, 0.0390892400, 0.1162329000, 0.3456215000");
                    values("0.0000000000, 0.0013145472, 0.0051476096, 0.0159956160, 0.0447458240, 0.1224286400, 0.3492299200", \
                        "0.0000000000, 0.0013091072, 0.0051509696, 0.0160362560, 0.0450133440, 0.1231913600, 0.3494150400", \
                        "0.0000000000, 0.0013086272, 0.0051372096, 0.0163061760, 0.0457896640, 0.1243284800, 0.3515345600", \
                        "0.0000000000, 0.0013070272, 0.0051543296, 0.0162802560, 0.0471706240, 0.1277657600, 0.3553094400", \
                        "0.0000000000, 0.0013067072, 0.0051455296, 0.0165074560, 0.0490882240, 0.1348700800, 0.3668281600", \
                        "0.0000000000, 0.0013143872, 0.0051592896, 0.0163135360, 0.0497919040, 0.1443601600, 0.3908046400", \
                        "0.0000000000, 0.0013113472, 0.0051655296, 0.0163772160, 0.0499298240, 0.1484444800, 0.4239897600");
                }
            }
            max_capacitance : 0.3456220000;
            max_transition : 14.3487400000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014867600, 0.0044209300, 0.0131458000, 0.0390892000, 0.1162330000, 0.3456220000");
                    values("0.5248514667, 0.5438990667, 0.5824264667, 0.6675821667, 0.8927357667, 1.5535796667, 3.5189736667", \
                        "0.5326967500, 0.5517729500, 0.5902072500, 0.6747458500, 0.9000970500, 1.5609247500, 3.5263447500", \
                        "0.5545849500, 0.5736561500, 0.6121632500, 0.6972093500, 0.9215622500, 1.5829622500, 3.5484042500", \
                        "0.6144098333, 0.6334730333, 0.6720155333, 0.7571510333, 0.9823788333, 1.6424068333, 3.6088398333", \
                        "0.7314375000, 0.7504775000, 0.7890295000, 0.8741965000, 1.0997415000, 1.7579405000, 3.7239945000", \
                        "0.9177840000, 0.9368520000, 0.9753920000, 1.0605770000, 1.2863920000, 1.9474370000, 3.9096520000", \
                        "1.1586973333, 1.1777643333, 1.2163083333, 1.3014563333, 1.5269923333, 2.1865303333, 4.1494993333");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014867600, 0.0044209300, 0.0131458000, 0.0390892000, 0.1162330000, 0.3456220000");
                    values("0.5731876667, 0.6071865667, 0.6977924667, 0.9584670667, 1.7263396667, 4.0042186667, 10.7747266667", \
                        "0.5810929500, 0.6150835500, 0.7054779500, 0.9657517500, 1.7335907500, 4.0114467500, 10.7821727500", \
                        "0.6028232500, 0.6368364500, 0.7273698500, 0.9878152500, 1.7554212500, 4.0332642500, 10.8038982500", \
                        "0.6620179333, 0.6960443333, 0.7866522333, 1.0472168333, 1.8131148333, 4.0924478333, 10.8632808333", \
                        "0.7799735000, 0.8140025000, 0.9046065000, 1.1654055000, 1.9324505000, 4.2058865000, 10.9793925000", \
                        "0.9697810000, 1.0038070000, 1.0944230000, 1.3551470000, 2.1234940000, 4.3981540000, 11.1642850000", \
                        "1.2275183333, 1.2615423333, 1.3521463333, 1.6128523333, 2.3812023333, 4.6566883333, 11.4235033333");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014867600, 0.0044209300, 0.0131458000, 0.0390892000, 0.1162330000, 0.3456220000");
                    values("0.0472105000, 0.0588084000, 0.0875663000, 0.1771454000, 0.4655745000, 1.3513318000, 3.9872490000", \
                        "0.0472694000, 0.0588404000, 0.0874948000, 0.1771406000, 0.4655253000, 1.3513008000, 3.9879280000", \
                        "0.0472902000, 0.0588482000, 0.0875280000, 0.1772288000, 0.4656267000, 1.3513760000, 3.9888960000", \
                        "0.0472939000, 0.0588347000, 0.0875014000, 0.1772327000, 0.4656086000, 1.3513690000, 3.9905060000", \
                        "0.0472080000, 0.0587990000, 0.0875570000, 0.1771370000, 0.4655580000, 1.3503970000, 3.9885220000", \
                        "0.0472880000, 0.0588470000, 0.0874960000, 0.1772420000, 0.4654330000, 1.3514000000, 3.9905080000", \
                        "0.0472990000, 0.0588350000, 0.0875130000, 0.1771610000, 0.4656110000, 1.3511390000, 3.9893450000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014867600, 0.0044209300, 0.0131458000, 0.0390892000, 0.1162330000, 0.3456220000");
                    values("0.0821337000, 0.1181018000, 0.2322165000, 0.5905084000, 1.6635950000, 4.8560490000, 14.3457120000", \
                        "0.0821342000, 0.1180811000, 0.2322852000, 0.5905186000, 1.6636370000, 4.8560040000, 14.3463610000", \
                        "0.0821288000, 0.1181133000, 0.2322377000, 0.5905135000, 1.6636490000, 4.8559020000, 14.3470510000", \
                        "0.0821457000, 0.1181219000, 0.2322555000, 0.5905213000, 1.6635000000, 4.8559400000, 14.3468740000", \
                        "0.0821620000, 0.1181170000, 0.2322530000, 0.5903880000, 1.6636520000, 4.8560700000, 14.3469130000", \
                        "0.0821640000, 0.1180850000, 0.2322790000, 0.5904340000, 1.6636550000, 4.8559120000, 14.3487400000", \
                        "0.0821870000, 0.1181100000, 0.2322320000, 0.5904540000, 1.6636230000, 4.8560640000, 14.3472490000");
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
