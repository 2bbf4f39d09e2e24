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
            value : 0.0389705600;
            when : "!CLK&!D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0577278400;
            when : "!CLK&!D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0407316800;
            when : "!CLK&!D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0594897600;
            when : "!CLK&!D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0404643200;
            when : "!CLK&!D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0592212800;
            when : "!CLK&!D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0415563200;
            when : "!CLK&!D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0597923200;
            when : "!CLK&!D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0401360000;
            when : "!CLK&D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0583718400;
            when : "!CLK&D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0395512000;
            when : "!CLK&D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0577859200;
            when : "!CLK&D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0421424000;
            when : "!CLK&D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0608990400;
            when : "!CLK&D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0410417600;
            when : "!CLK&D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0592750400;
            when : "!CLK&D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0382972800;
            when : "CLK&!D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0561763200;
            when : "CLK&!D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0400457600;
            when : "CLK&!D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0579260800;
            when : "CLK&!D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0397870400;
            when : "CLK&!D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0576656000;
            when : "CLK&!D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0431710400;
            when : "CLK&!D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0605286400;
            when : "CLK&!D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0417500800;
            when : "CLK&D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0591089600;
            when : "CLK&D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0411656000;
            when : "CLK&D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0585228800;
            when : "CLK&D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0414510400;
            when : "CLK&D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0593307200;
            when : "CLK&D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0426528000;
            when : "CLK&D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0600116800;
            when : "CLK&D&SE&SI&Q";
        }
        area : 47.5456000000;
        cell_footprint : "og_sdfso";
        cell_leakage_power : 0.0498359000;
        dont_touch : false;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SE) | (SE&SI)";
        }
        pin ("CLK") {
            capacitance : 0.0016004775;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0016010425;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0160848880, 0.0160329360, 0.0159356080, 0.0158155040, 0.0157158560, 0.0157193040, 0.0161943200");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0140875120, 0.0140738000, 0.0140358480, 0.0139246880, 0.0137028400, 0.0138275840, 0.0143915200");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015999125;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.6888712844, 4.1666666667, 8.3333333333");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.4496541725, 4.1666666667, 8.3333333333");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("D") {
            capacitance : 0.0016853859;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0016852656;
            max_transition : 1.5000000000;
            nextstate_type : "data";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0016855062;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.7657750667, 1.8764221115, 2.7621339595", \
                        "0.2445595105, 1.3475764711, 2.2290803443", \
                        "0.0533475200, 1.1559351551, 2.0342784375");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.4751137079, 1.1556189132, 1.4951158952", \
                        "0.0705588207, 0.7117278458, 1.0365314550", \
                        "0.0394568440, 0.6701553334, 0.9806093613");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.2533707927, -1.1560628594, -1.7148909927", \
                        "0.0415622326, -1.0010545891, -1.7569021046", \
                        "0.1938775778, -0.8713029861, -1.6569684356");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.2130941101, -0.8405697142, -1.1128349919", \
                        "0.0064371257, -0.6072311912, -0.8940587956", \
                        "0.0299759073, -0.5804739243, -0.8646359377");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("SE") {
            capacitance : 0.0039895075;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0039762462;
            max_transition : 1.5000000000;
            nextstate_type : "scan_enable";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0040027687;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.8146358660, 1.8079486086, 2.6218163138", \
                        "0.2881994884, 1.2794483770, 2.0898603752", \
                        "0.1493638302, 1.0879865847, 1.8974290736");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.8632981660, 1.2546672989, 1.4535148878", \
                        "0.3384048343, 0.7316455354, 1.0139681212", \
                        "0.1471928438, 0.6503467899, 0.9695182293");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.3100277924, -1.0124965848, -1.3831807404", \
                        "-0.0150947671, -0.7910392152, -1.1619474473", \
                        "0.1372205781, -0.7666928243, -1.1371133203");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.2193327313, -0.7680403543, -0.8982612186", \
                        "0.0021235713, -0.4596079903, -0.5903339222", \
                        "0.0865199245, -0.3053163123, -0.4351854460");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("SI") {
            capacitance : 0.0016231319;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0016230575;
            max_transition : 1.5000000000;
            nextstate_type : "scan_in";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0016232062;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.7598593746, 1.8705064195, 2.7562182674", \
                        "0.2386438185, 1.3416607791, 2.2259646523", \
                        "0.0474318280, 1.1500194631, 2.0311627455");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.4663292079, 1.1468344132, 1.4863313952", \
                        "0.0645988734, 0.7086839421, 1.0334875513", \
                        "0.0306069249, 0.6628554143, 0.9733094422");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.2533707927, -1.1560628594, -1.7148909927", \
                        "0.0415622326, -1.0010545891, -1.7569021046", \
                        "0.1938775778, -0.8713029861, -1.6569684356");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.2109066290, -0.8390887182, -1.1113539958", \
                        "0.0108800668, -0.6042260136, -0.8914289732", \
                        "0.0350929414, -0.5765624766, -0.8615302657");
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
                    values("0.0332734480, 0.0316543696, 0.0257869072, 0.0042095760, -0.0756672880, -0.3695238320, -1.4391475120", \
                        "0.0333670000, 0.0317388016, 0.0258263792, 0.0042176880, -0.0756738960, -0.3694992400, -1.4393229200", \
                        "0.0335337520, 0.0318765936, 0.0259057712, 0.0042428400, -0.0756972240, -0.3694715280, -1.4393400080", \
                        "0.0336882720, 0.0320103136, 0.0259985312, 0.0042863200, -0.0756487840, -0.3694016480, -1.4393034080", \
                        "0.0338909200, 0.0322091216, 0.0261915792, 0.0044729680, -0.0754502960, -0.3693106800, -1.4391738800", \
                        "0.0339279360, 0.0322485376, 0.0262298752, 0.0045112640, -0.0754452800, -0.3691131840, -1.4392279040", \
                        "0.0340936000, 0.0324126016, 0.0263936192, 0.0046738880, -0.0752917760, -0.3690824000, -1.4392788800");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2("0.0005000000, 0.0018175340, 0.0066068610, 0.0240163900, 0.0873012300, 0.3173460000, 1.1535740000");
                    values("0.0360385680, 0.0377745296, 0.0440489872, 0.0667396560, 0.1485237520, 0.4436648080, 1.5139188880", \
                        "0.0360586800, 0.0377831216, 0.0440502192, 0.0667468080, 0.1485134640, 0.4437025200, 1.5139326000", \
                        "0.0360766320, 0.0377980336, 0.0440612912, 0.0667322800, 0.1485434160, 0.4437132720, 1.5139705520", \
                        "0.0360655520, 0.0377832736, 0.0440340512, 0.0667069600, 0.1484881760, 0.4437076320, 1.5140177120", \
                        "0.0361043600, 0.0378180816, 0.0440715792, 0.0667332880, 0.1485292240, 0.4437726800, 1.5141755600", \
                        "0.0359066560, 0.0376221376, 0.0438695552, 0.0665456640, 0.1482604800, 0.4434911360, 1.5141468160", \
                        "0.0356889600, 0.0374036416, 0.0436561792, 0.0663135680, 0.1480869440, 0.4433912000, 1.5138548800");
                }
            }
            max_capacitance : 1.1535700000;
            max_transition : 4.9787630000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0018175300, 0.0066068600, 0.0240164000, 0.0873012000, 0.3173460000, 1.1535700000");
                    values("0.8349294667, 0.8443690667, 0.8714993667, 0.9340845667, 1.0630146667, 1.3796916667, 2.4194846667", \
                        "0.8429562500, 0.8523992500, 0.8794429500, 0.9418251500, 1.0705307500, 1.3876067500, 2.4272857500", \
                        "0.8652687500, 0.8747220500, 0.9018007500, 0.9643662500, 1.0928082500, 1.4104382500, 2.4503582500", \
                        "0.9280288333, 0.9374698333, 0.9645718333, 1.0271778333, 1.1560248333, 1.4730938333, 2.5134078333", \
                        "1.0654035000, 1.0748615000, 1.1019635000, 1.1646065000, 1.2938325000, 1.6119735000, 2.6476755000", \
                        "1.2941850000, 1.3036340000, 1.3307510000, 1.3934030000, 1.5225310000, 1.8406370000, 2.8770140000", \
                        "1.6213393333, 1.6307893333, 1.6578953333, 1.7205573333, 1.8497113333, 2.1691463333, 3.2054113333");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0018175300, 0.0066068600, 0.0240164000, 0.0873012000, 0.3173460000, 1.1535700000");
                    values("0.7750383667, 0.7851377667, 0.8145033667, 0.8902760667, 1.0950126667, 1.7907696667, 4.3079056667", \
                        "0.7830059500, 0.7930549500, 0.8223698500, 0.8977551500, 1.1022487500, 1.7980177500, 4.3147477500", \
                        "0.8048873500, 0.8149702500, 0.8443316500, 0.9198742500, 1.1241812500, 1.8198682500, 4.3371632500", \
                        "0.8654648333, 0.8755498333, 0.9049448333, 0.9806238333, 1.1846248333, 1.8798528333, 4.3972138333", \
                        "1.0012035000, 1.0112735000, 1.0406835000, 1.1164395000, 1.3219405000, 2.0152925000, 4.5317865000", \
                        "1.2296760000, 1.2397570000, 1.2691630000, 1.3449160000, 1.5501890000, 2.2437250000, 4.7530640000", \
                        "1.5578243333, 1.5679043333, 1.5973093333, 1.6730643333, 1.8782853333, 2.5743133333, 5.0871143333");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0018175300, 0.0066068600, 0.0240164000, 0.0873012000, 0.3173460000, 1.1535700000");
                    values("0.0687326000, 0.0740323000, 0.0891419000, 0.1257863000, 0.2268378000, 0.5869710000, 1.9891040000", \
                        "0.0687092000, 0.0740298000, 0.0891133000, 0.1257788000, 0.2268229000, 0.5869490000, 1.9892800000", \
                        "0.0687081000, 0.0740220000, 0.0891707000, 0.1257493000, 0.2267930000, 0.5873730000, 1.9892220000", \
                        "0.0687350000, 0.0740200000, 0.0891380000, 0.1257390000, 0.2267940000, 0.5871910000, 1.9891870000", \
                        "0.0687250000, 0.0740170000, 0.0891720000, 0.1257980000, 0.2267820000, 0.5868470000, 1.9892970000", \
                        "0.0687320000, 0.0739950000, 0.0891170000, 0.1256400000, 0.2268950000, 0.5876940000, 1.9847060000", \
                        "0.0687090000, 0.0740150000, 0.0891530000, 0.1257260000, 0.2267650000, 0.5867740000, 1.9853250000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0018175300, 0.0066068600, 0.0240164000, 0.0873012000, 0.3173460000, 1.1535700000");
                    values("0.0624514000, 0.0691089000, 0.0906713000, 0.1598883000, 0.4113964000, 1.3901040000, 4.9787230000", \
                        "0.0624135000, 0.0691081000, 0.0906720000, 0.1597589000, 0.4114178000, 1.3898670000, 4.9787630000", \
                        "0.0624637000, 0.0690229000, 0.0906597000, 0.1598144000, 0.4119000000, 1.3886590000, 4.9787220000", \
                        "0.0624650000, 0.0690220000, 0.0906580000, 0.1598870000, 0.4113840000, 1.3896840000, 4.9748260000", \
                        "0.0624530000, 0.0691150000, 0.0906820000, 0.1597650000, 0.4116950000, 1.3887550000, 4.9787470000", \
                        "0.0624660000, 0.0690990000, 0.0907060000, 0.1596910000, 0.4115530000, 1.3892160000, 4.9786930000", \
                        "0.0624630000, 0.0691110000, 0.0906770000, 0.1598310000, 0.4118780000, 1.3899610000, 4.9710980000");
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
                    values("0.0000000000, -0.0012484928, -0.0049160704, -0.0155559040, -0.0484602560, -0.1467305600, -0.4407772800", \
                        "0.0000000000, -0.0012428928, -0.0049181504, -0.0156391040, -0.0485482560, -0.1469089600, -0.4404259200", \
                        "0.0000000000, -0.0012400128, -0.0049095104, -0.0157415040, -0.0486951360, -0.1472161600, -0.4407752000", \
                        "0.0000000000, -0.0012403328, -0.0049066304, -0.0158739840, -0.0488748160, -0.1472928000, -0.4407446400", \
                        "0.0000000000, -0.0012406528, -0.0049055104, -0.0158887040, -0.0488317760, -0.1472284800, -0.4407515200", \
                        "0.0000000000, -0.0012384128, -0.0049045504, -0.0158559040, -0.0488392960, -0.1473440000, -0.4406908800", \
                        "0.0000000000, -0.0012404928, -0.0049059904, -0.0158599040, -0.0487836160, -0.1472552000, -0.4410704000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2("0.0005000000, 0.0014867630, 0.0044209300, 0.0131457500, 0.0390892400, 0.1162329000, 0.3456215000");
                    values("0.0000000000, 0.0012919872, 0.0051415296, 0.0165071360, 0.0499811840, 0.1487660800, 0.4421657600", \
                        "0.0000000000, 0.0012855872, 0.0051212096, 0.0165314560, 0.0499408640, 0.1487420800, 0.4421385600", \
                        "0.0000000000, 0.0012878272, 0.0051247296, 0.0165101760, 0.0499595840, 0.1488212800, 0.4422129600", \
                        "0.0000000000, 0.0012844672, 0.0051178496, 0.0164610560, 0.0498179840, 0.1487947200, 0.4422056000", \
                        "0.0000000000, 0.0012857472, 0.0051079296, 0.0164986560, 0.0497507840, 0.1486785600, 0.4425246400", \
                        "0.0000000000, 0.0012868672, 0.0051162496, 0.0164093760, 0.0498824640, 0.1489003200, 0.4425560000", \
                        "0.0000000000, 0.0012852672, 0.0051141696, 0.0164975360, 0.0499029440, 0.1487764800, 0.4425761600");
                }
            }
            max_capacitance : 0.3456220000;
            max_transition : 5.7166980000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014867600, 0.0044209300, 0.0131458000, 0.0390892000, 0.1162330000, 0.3456220000");
                    values("0.8632561667, 0.8892155667, 0.9404665667, 1.0278316667, 1.1956486667, 1.5915776667, 2.7210786667", \
                        "0.8712906500, 0.8972502500, 0.9483908500, 1.0353657500, 1.2034527500, 1.5993147500, 2.7288607500", \
                        "0.8936023500, 0.9195602500, 0.9707572500, 1.0579712500, 1.2256232500, 1.6225422500, 2.7520692500", \
                        "0.9563568333, 0.9822998333, 1.0335488333, 1.1209098333, 1.2885758333, 1.6832568333, 2.8142688333", \
                        "1.0937435000, 1.1196825000, 1.1709285000, 1.2583965000, 1.4272135000, 1.8227695000, 2.9515965000", \
                        "1.3225190000, 1.3484600000, 1.3997140000, 1.4871780000, 1.6558430000, 2.0518020000, 3.1768120000", \
                        "1.6496723333, 1.6756223333, 1.7268753333, 1.8142923333, 1.9829393333, 2.3806883333, 3.5061503333");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014867600, 0.0044209300, 0.0131458000, 0.0390892000, 0.1162330000, 0.3456220000");
                    values("0.8026435667, 0.8282339667, 0.8847135667, 1.0041346667, 1.3107946667, 2.2092146667, 4.8751076667", \
                        "0.8106082500, 0.8361519500, 0.8924127500, 1.0114477500, 1.3180297500, 2.2164587500, 4.8823347500", \
                        "0.8324954500, 0.8580644500, 0.9144872500, 1.0331062500, 1.3400212500, 2.2383242500, 4.9045182500", \
                        "0.8930738333, 0.9186518333, 0.9751028333, 1.0941828333, 1.3995308333, 2.2987158333, 4.9643548333", \
                        "1.0288095000, 1.0543915000, 1.1108865000, 1.2302395000, 1.5378285000, 2.4305625000, 5.0994505000", \
                        "1.2572880000, 1.2828780000, 1.3393450000, 1.4586840000, 1.7664240000, 2.6620690000, 5.3215410000", \
                        "1.5854323333, 1.6110143333, 1.6674973333, 1.7868203333, 2.0945593333, 2.9913453333, 5.6542933333");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014867600, 0.0044209300, 0.0131458000, 0.0390892000, 0.1162330000, 0.3456220000");
                    values("0.0861196000, 0.0992381000, 0.1211618000, 0.1704871000, 0.3234930000, 0.8043490000, 2.3153280000", \
                        "0.0861184000, 0.0992501000, 0.1211404000, 0.1706363000, 0.3236900000, 0.8037570000, 2.3182110000", \
                        "0.0861202000, 0.0992477000, 0.1212145000, 0.1706410000, 0.3232550000, 0.8037580000, 2.3188340000", \
                        "0.0861180000, 0.0992410000, 0.1212140000, 0.1705300000, 0.3232780000, 0.8042300000, 2.3195990000", \
                        "0.0861050000, 0.0992370000, 0.1211840000, 0.1705890000, 0.3235130000, 0.8043290000, 2.3142640000", \
                        "0.0861150000, 0.0992350000, 0.1212190000, 0.1704800000, 0.3235180000, 0.8045790000, 2.3146980000", \
                        "0.0861100000, 0.0992420000, 0.1212030000, 0.1706590000, 0.3234690000, 0.8043470000, 2.3179140000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014867600, 0.0044209300, 0.0131458000, 0.0390892000, 0.1162330000, 0.3456220000");
                    values("0.0821771000, 0.1003581000, 0.1432008000, 0.2659286000, 0.6747240000, 1.9403280000, 5.7158700000", \
                        "0.0821463000, 0.1003177000, 0.1431296000, 0.2659773000, 0.6747540000, 1.9405440000, 5.7157720000", \
                        "0.0821487000, 0.1003424000, 0.1431531000, 0.2658338000, 0.6746340000, 1.9395750000, 5.7116930000", \
                        "0.0821480000, 0.1003230000, 0.1432010000, 0.2658050000, 0.6755440000, 1.9404930000, 5.7166980000", \
                        "0.0821790000, 0.1003870000, 0.1431550000, 0.2657710000, 0.6746450000, 1.9417920000, 5.7137960000", \
                        "0.0821780000, 0.1004220000, 0.1431700000, 0.2657610000, 0.6746660000, 1.9408050000, 5.7127590000", \
                        "0.0821580000, 0.1003780000, 0.1431140000, 0.2658220000, 0.6751920000, 1.9405540000, 5.7117120000");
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
