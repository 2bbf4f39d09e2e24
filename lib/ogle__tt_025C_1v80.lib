library ("ogle__tt_025C_1v80") {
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
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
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
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    cell ("og_sdfso_4") {
        leakage_power () {
            value : 0.0300078000;
            when : "!CLK&!D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0160421220;
            when : "!CLK&!D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0300436200;
            when : "!CLK&!D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0160780140;
            when : "!CLK&!D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0325319400;
            when : "!CLK&!D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0185653800;
            when : "!CLK&!D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0327360600;
            when : "!CLK&!D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0186514200;
            when : "!CLK&!D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0302076000;
            when : "!CLK&D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0161211960;
            when : "!CLK&D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0341103600;
            when : "!CLK&D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0200248200;
            when : "!CLK&D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0325684800;
            when : "!CLK&D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0186057000;
            when : "!CLK&D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0366361200;
            when : "!CLK&D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0225514800;
            when : "!CLK&D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0258510600;
            when : "CLK&!D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0121477680;
            when : "CLK&!D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0258874200;
            when : "CLK&!D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0121843440;
            when : "CLK&!D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0283762800;
            when : "CLK&!D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0146765880;
            when : "CLK&!D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0366251400;
            when : "CLK&!D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0228056400;
            when : "CLK&!D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0341047800;
            when : "CLK&D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0202791600;
            when : "CLK&D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0380028600;
            when : "CLK&D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0241804800;
            when : "CLK&D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0284144400;
            when : "CLK&D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0147144960;
            when : "CLK&D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0405255600;
            when : "CLK&D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0267060600;
            when : "CLK&D&SE&SI&Q";
        }
        area : 47.5456000000;
        cell_footprint : "og_sdfso";
        cell_leakage_power : 0.0253426309;
        dont_touch : false;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SE) | (SE&SI)";
        }
        pin ("CLK") {
            capacitance : 0.0016435831;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0016413828;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0203101200, 0.0202239000, 0.0201024000, 0.0199887300, 0.0199362600, 0.0200178000, 0.0205773300");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0175432680, 0.0175223700, 0.0174782790, 0.0173904480, 0.0172636110, 0.0173579850, 0.0178831170");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0016457833;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3822863000, 0.8333333333, 2.5000000000");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2528533000, 0.8333333333, 2.5000000000");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("D") {
            capacitance : 0.0017293294;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0017260367;
            max_transition : 1.5000000000;
            nextstate_type : "data";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017326222;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3999762272, 0.5995530272, 1.0020122407", \
                        "0.2896304134, 0.4904279134, 0.8910206258", \
                        "0.2355654211, 0.4363629211, 0.8366331989");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2643633000, 0.4079940534, 0.5412254147", \
                        "0.1441046214, 0.2809753803, 0.4135441258", \
                        "0.1288956219, 0.2645537318, 0.3885001811");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1759618078, -0.3706558078, -0.6709553078", \
                        "-0.1260795872, -0.3244356872, -0.6776035432", \
                        "-0.0938022362, -0.2921583362, -0.6622305784");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1158297340, -0.2539268236, -0.3697082351", \
                        "-0.0710383112, -0.2042485891, -0.3171955201", \
                        "-0.0853580778, -0.2184975037, -0.3268153506");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("SE") {
            capacitance : 0.0040805108;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0040590106;
            max_transition : 1.5000000000;
            nextstate_type : "scan_enable";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0041020111;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.4333991456, 0.6124779266, 0.9571797865", \
                        "0.3230533318, 0.5016072553, 0.8452004953", \
                        "0.2654081056, 0.4452453871, 0.7883749090");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.4633417917, 0.5469542949, 0.5681140565", \
                        "0.3511698586, 0.4351685858, 0.4577008124", \
                        "0.2927810937, 0.3765483900, 0.3997762736");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1864429877, -0.3669008920, -0.5779593506", \
                        "-0.1416515648, -0.3211349581, -0.5320501974", \
                        "-0.1295040798, -0.3095268465, -0.5464562166");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1179750638, -0.2344598236, -0.3429522981", \
                        "-0.0728786409, -0.1873211072, -0.2946965842", \
                        "-0.0863105831, -0.2031886385, -0.2655752779");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("SI") {
            capacitance : 0.0016672467;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0016641711;
            max_transition : 1.5000000000;
            nextstate_type : "scan_in";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0016703222;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3974085983, 0.5969853983, 0.9994446118", \
                        "0.2870627845, 0.4855368522, 0.8871795646", \
                        "0.2312327352, 0.4320302352, 0.8323005130");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2643633000, 0.4079940534, 0.5412254147", \
                        "0.1352194245, 0.2782503703, 0.4108191157", \
                        "0.1228963970, 0.2603520626, 0.3842985119");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1759618078, -0.3706558078, -0.6709553078", \
                        "-0.1260795872, -0.3244356872, -0.6776035432", \
                        "-0.0938022362, -0.2921583362, -0.6622305784");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1133421646, -0.2519776120, -0.3682758739", \
                        "-0.0679498917, -0.2018238486, -0.3151291237", \
                        "-0.0813818339, -0.2150347737, -0.3243962887");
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
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011820, 0.0051275690, 0.0164203500, 0.0525839300, 0.1683929000, 0.5392554000");
                    values("0.0400479120, 0.0385602804, 0.0336119886, 0.0167721660, -0.0399327660, -0.2263528080, -0.8266366080", \
                        "0.0407868300, 0.0392291784, 0.0340947666, 0.0170114040, -0.0399305880, -0.2263963500, -0.8265496500", \
                        "0.0419798610, 0.0402828894, 0.0348739776, 0.0173834550, -0.0398090970, -0.2263275990, -0.8266463190", \
                        "0.0431766720, 0.0413529804, 0.0356510286, 0.0177663060, -0.0397419660, -0.2263974480, -0.8264864880", \
                        "0.0437025690, 0.0418282974, 0.0360237456, 0.0179989830, -0.0395998290, -0.2261492910, -0.8265688110", \
                        "0.0437890950, 0.0419101434, 0.0361005516, 0.0180687690, -0.0395385030, -0.2261045250, -0.8265469050", \
                        "0.0439189830, 0.0420416514, 0.0362284596, 0.0181973970, -0.0394120350, -0.2259994770, -0.8264864970");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011820, 0.0051275690, 0.0164203500, 0.0525839300, 0.1683929000, 0.5392554000");
                    values("0.0447712920, 0.0466242804, 0.0525134286, 0.0712774260, 0.1306678140, 0.3189168720, 0.9194296320", \
                        "0.0448758900, 0.0467137584, 0.0525818466, 0.0712716840, 0.1306833120, 0.3190655700, 0.9194865300", \
                        "0.0450026010, 0.0468192294, 0.0526518576, 0.0713053350, 0.1306158030, 0.3191006610, 0.9195666210", \
                        "0.0450911520, 0.0468915804, 0.0526844286, 0.0712779660, 0.1306046340, 0.3191992920, 0.9197984520", \
                        "0.0451227690, 0.0469134774, 0.0526910256, 0.0712658430, 0.1305964710, 0.3190903290, 0.9201232890", \
                        "0.0450008550, 0.0467915634, 0.0525655116, 0.0711430290, 0.1304120970, 0.3189491550, 0.9203889150", \
                        "0.0448594830, 0.0466505514, 0.0524241396, 0.0709980570, 0.1302523650, 0.3187894230, 0.9203317830");
                }
            }
            max_capacitance : 0.5392550000;
            max_transition : 1.7564100000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011800, 0.0051275700, 0.0164203000, 0.0525839000, 0.1683930000, 0.5392550000");
                    values("0.5141744667, 0.5195909667, 0.5338603667, 0.5659034667, 0.6280289667, 0.7539616667, 1.0710316667", \
                        "0.5190962667, 0.5245221667, 0.5388158667, 0.5708525667, 0.6327436667, 0.7586119667, 1.0760811667", \
                        "0.5304629833, 0.5358855833, 0.5501921833, 0.5822562833, 0.6443080833, 0.7702907833, 1.0870745833", \
                        "0.5563743333, 0.5617983333, 0.5761086333, 0.6081889333, 0.6702937333, 0.7956635333, 1.1128873333", \
                        "0.6007069333, 0.6061320333, 0.6204512333, 0.6525352333, 0.7146879333, 0.8409168333, 1.1570048333", \
                        "0.6579271667, 0.6633511667, 0.6776641667, 0.7097491667, 0.7718931667, 0.8980931667, 1.2148031667", \
                        "0.7162960000, 0.7217240000, 0.7360370000, 0.7681210000, 0.8302600000, 0.9564380000, 1.2745070000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011800, 0.0051275700, 0.0164203000, 0.0525839000, 0.1683930000, 0.5392550000");
                    values("0.4513209667, 0.4569562667, 0.4720289667, 0.5086138667, 0.5986260667, 0.8580874667, 1.6809926667", \
                        "0.4561763667, 0.4618197667, 0.4769210667, 0.5133884667, 0.6033084667, 0.8630916667, 1.6861281667", \
                        "0.4671239833, 0.4727745833, 0.4878822833, 0.5244214833, 0.6138849833, 0.8737960833, 1.6967915833", \
                        "0.4915819333, 0.4972392333, 0.5123483333, 0.5489039333, 0.6386430333, 0.8975943333, 1.7205463333", \
                        "0.5351207333, 0.5407742333, 0.5558917333, 0.5924772333, 0.6824446333, 0.9406768333, 1.7648608333", \
                        "0.5925281667, 0.5981841667, 0.6132991667, 0.6498821667, 0.7398001667, 0.9993801667, 1.8181981667", \
                        "0.6517310000, 0.6573830000, 0.6725010000, 0.7090760000, 0.7989720000, 1.0593720000, 1.8810980000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011800, 0.0051275700, 0.0164203000, 0.0525839000, 0.1683930000, 0.5392550000");
                    values("0.0480434000, 0.0511119000, 0.0593190000, 0.0779777000, 0.1194934000, 0.2380071000, 0.6307081000", \
                        "0.0480601000, 0.0511097000, 0.0592954000, 0.0779673000, 0.1195372000, 0.2381435000, 0.6314404000", \
                        "0.0480512000, 0.0511200000, 0.0592996000, 0.0779608000, 0.1194699000, 0.2377373000, 0.6312621000", \
                        "0.0480598000, 0.0511233000, 0.0593192000, 0.0779594000, 0.1195476000, 0.2376780000, 0.6315172000", \
                        "0.0480611000, 0.0511210000, 0.0593097000, 0.0779813000, 0.1194878000, 0.2381344000, 0.6311430000", \
                        "0.0480420000, 0.0511190000, 0.0593180000, 0.0779750000, 0.1194970000, 0.2376800000, 0.6311210000", \
                        "0.0480500000, 0.0511150000, 0.0593110000, 0.0779770000, 0.1195130000, 0.2378500000, 0.6313200000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011800, 0.0051275700, 0.0164203000, 0.0525839000, 0.1683930000, 0.5392550000");
                    values("0.0405791000, 0.0445079000, 0.0561625000, 0.0901884000, 0.1971926000, 0.5626992000, 1.7542629000", \
                        "0.0405870000, 0.0445277000, 0.0561524000, 0.0901853000, 0.1972374000, 0.5626089000, 1.7559900000", \
                        "0.0405865000, 0.0445282000, 0.0560809000, 0.0901012000, 0.1972298000, 0.5622189000, 1.7554700000", \
                        "0.0405475000, 0.0445278000, 0.0561108000, 0.0901388000, 0.1971661000, 0.5626659000, 1.7559790000", \
                        "0.0405343000, 0.0445263000, 0.0561186000, 0.0900891000, 0.1972689000, 0.5621515000, 1.7558060000", \
                        "0.0405800000, 0.0445280000, 0.0561610000, 0.0900880000, 0.1971380000, 0.5623720000, 1.7551300000", \
                        "0.0405460000, 0.0444910000, 0.0561460000, 0.0901140000, 0.1971400000, 0.5624820000, 1.7564100000");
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
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621240600, 0.1629738000");
                    values("0.0000000000, -0.0013284216, -0.0047835162, -0.0122182362, -0.0337789620, -0.0956431620, -0.2586891600", \
                        "0.0000000000, -0.0013363416, -0.0047736162, -0.0125159562, -0.0344539620, -0.0965573820, -0.2592057600", \
                        "0.0000000000, -0.0013350816, -0.0047642562, -0.0129846762, -0.0355723020, -0.0977482620, -0.2605921200", \
                        "0.0000000000, -0.0013313016, -0.0047514762, -0.0134544762, -0.0366861420, -0.0989440020, -0.2617659000", \
                        "0.0000000000, -0.0013300416, -0.0047466162, -0.0136314162, -0.0371518020, -0.0994629420, -0.2621125800", \
                        "0.0000000000, -0.0013309416, -0.0047462562, -0.0136378962, -0.0370929420, -0.0992644020, -0.2626421400", \
                        "0.0000000000, -0.0013293216, -0.0047467962, -0.0136423962, -0.0371239020, -0.0993760020, -0.2621700000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621240600, 0.1629738000");
                    values("0.0000000000, 0.0013235184, 0.0049217238, 0.0143377038, 0.0383133780, 0.1006777980, 0.2633007600", \
                        "0.0000000000, 0.0013265784, 0.0048994038, 0.0142599438, 0.0381297780, 0.1006084980, 0.2634096600", \
                        "0.0000000000, 0.0013287384, 0.0048731238, 0.0142111638, 0.0380370780, 0.1004952780, 0.2633000400", \
                        "0.0000000000, 0.0013298184, 0.0048464838, 0.0140837238, 0.0380730780, 0.1005359580, 0.2634235200", \
                        "0.0000000000, 0.0013305384, 0.0048349638, 0.0140376438, 0.0379274580, 0.1006041780, 0.2636771400", \
                        "0.0000000000, 0.0013298184, 0.0048286638, 0.0140203638, 0.0379918980, 0.1006173180, 0.2640196800", \
                        "0.0000000000, 0.0013308984, 0.0048275838, 0.0140290038, 0.0380048580, 0.1003793580, 0.2640625200");
                }
            }
            max_capacitance : 0.1629740000;
            max_transition : 2.0122540000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.5336571667, 0.5485195667, 0.5772410667, 0.6227347667, 0.6994550667, 0.8461601667, 1.1803076667", \
                        "0.5385776667, 0.5534350667, 0.5821811667, 0.6276301667, 0.7041472667, 0.8512504667, 1.1853091667", \
                        "0.5499398833, 0.5647946833, 0.5935502833, 0.6390451833, 0.7157109833, 0.8623924833, 1.1962855833", \
                        "0.5758533333, 0.5907058333, 0.6194669333, 0.6649744333, 0.7416752333, 0.8880063333, 1.2223773333", \
                        "0.6201864333, 0.6350370333, 0.6638014333, 0.7093148333, 0.7861088333, 0.9336328333, 1.2666118333", \
                        "0.6774081667, 0.6922561667, 0.7210191667, 0.7665391667, 0.8433271667, 0.9906511667, 1.3243161667", \
                        "0.7357790000, 0.7506240000, 0.7793930000, 0.8249080000, 0.9016940000, 1.0488290000, 1.3831660000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.4694155667, 0.4835020667, 0.5128757667, 0.5705894667, 0.6994673667, 1.0273696667, 1.8842256667", \
                        "0.4742694667, 0.4883768667, 0.5177522667, 0.5750985667, 0.7043729667, 1.0324771667, 1.8893171667", \
                        "0.4852164833, 0.4993267833, 0.5287318833, 0.5862884833, 0.7152475833, 1.0433085833, 1.8999035833", \
                        "0.5096761333, 0.5237901333, 0.5532064333, 0.6107664333, 0.7395469333, 1.0669983333, 1.9233953333", \
                        "0.5532139333, 0.5673323333, 0.5967523333, 0.6544133333, 0.7837608333, 1.1099688333, 1.9679328333", \
                        "0.6106211667, 0.6247351667, 0.6541601667, 0.7118171667, 0.8410241667, 1.1679031667, 2.0209981667", \
                        "0.6698210000, 0.6839350000, 0.7133570000, 0.7710110000, 0.9002510000, 1.2282730000, 2.0838160000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0597213000, 0.0677269000, 0.0801251000, 0.1016533000, 0.1582971000, 0.3082708000, 0.7265685000", \
                        "0.0597304000, 0.0677251000, 0.0801267000, 0.1016263000, 0.1583585000, 0.3080838000, 0.7255976000", \
                        "0.0597229000, 0.0677233000, 0.0801158000, 0.1016314000, 0.1583155000, 0.3084595000, 0.7249339000", \
                        "0.0597284000, 0.0677248000, 0.0801149000, 0.1016478000, 0.1583041000, 0.3083430000, 0.7263730000", \
                        "0.0597295000, 0.0677269000, 0.0801124000, 0.1016115000, 0.1581546000, 0.3084470000, 0.7253080000", \
                        "0.0597190000, 0.0677280000, 0.0801070000, 0.1016520000, 0.1583520000, 0.3083670000, 0.7256240000", \
                        "0.0597230000, 0.0677250000, 0.0801250000, 0.1015750000, 0.1583390000, 0.3084460000, 0.7260140000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0535811000, 0.0643566000, 0.0878963000, 0.1462039000, 0.3139888000, 0.7796470000, 2.0113920000", \
                        "0.0535839000, 0.0643218000, 0.0878759000, 0.1462005000, 0.3140262000, 0.7791748000, 2.0114630000", \
                        "0.0535805000, 0.0643538000, 0.0878594000, 0.1462007000, 0.3137868000, 0.7794153000, 2.0112360000", \
                        "0.0536037000, 0.0643543000, 0.0878692000, 0.1461550000, 0.3139148000, 0.7791741000, 2.0122540000", \
                        "0.0536002000, 0.0643145000, 0.0878996000, 0.1460472000, 0.3140279000, 0.7790050000, 2.0108040000", \
                        "0.0535860000, 0.0643530000, 0.0879020000, 0.1460760000, 0.3139790000, 0.7791770000, 2.0120940000", \
                        "0.0535830000, 0.0643120000, 0.0878820000, 0.1461870000, 0.3140540000, 0.7793220000, 2.0119490000");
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
