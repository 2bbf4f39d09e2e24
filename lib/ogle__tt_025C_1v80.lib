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
            value : 0.0262782000;
            when : "!CLK&!D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0146811780;
            when : "!CLK&!D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0263278800;
            when : "!CLK&!D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0147275640;
            when : "!CLK&!D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0286234200;
            when : "!CLK&!D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0170157780;
            when : "!CLK&!D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0278465400;
            when : "!CLK&!D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0161203860;
            when : "!CLK&!D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0319174200;
            when : "!CLK&D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0201765600;
            when : "!CLK&D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0319149000;
            when : "!CLK&D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0201751200;
            when : "!CLK&D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0287317800;
            when : "!CLK&D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0171253260;
            when : "!CLK&D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0304291800;
            when : "!CLK&D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0187002000;
            when : "!CLK&D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0250781400;
            when : "CLK&!D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0122598180;
            when : "CLK&!D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0251272800;
            when : "CLK&!D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0123108840;
            when : "CLK&!D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0274208400;
            when : "CLK&!D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0146013660;
            when : "CLK&!D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0302265000;
            when : "CLK&!D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0172681020;
            when : "CLK&!D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0342900000;
            when : "CLK&D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0213267600;
            when : "CLK&D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0342835200;
            when : "CLK&D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0213247800;
            when : "CLK&D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0275293800;
            when : "CLK&D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0147194280;
            when : "CLK&D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0327999600;
            when : "CLK&D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0198464400;
            when : "CLK&D&SE&SI&Q";
        }
        area : 32.5312000000;
        cell_footprint : "og_sdfso";
        cell_leakage_power : 0.0231626447;
        dont_touch : false;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SE) | (SE&SI)";
        }
        pin ("CLK") {
            capacitance : 0.0019221300;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0019185878;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0183055500, 0.0181987200, 0.0180650700, 0.0179475120, 0.0178314030, 0.0180570600, 0.0191501100");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0132427350, 0.0131827320, 0.0130593420, 0.0128337120, 0.0125767980, 0.0128994750, 0.0137661660");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0019256722;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2552535956, 0.8333333333, 2.5000000000");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2063574488, 0.8333333333, 2.5000000000");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("D") {
            capacitance : 0.0024736981;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0024667239;
            max_transition : 1.5000000000;
            nextstate_type : "data";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0024806722;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2386879980, 0.4341814416, 0.7498046686", \
                        "0.1407251717, 0.3368339269, 0.6486681337", \
                        "0.1033331776, 0.2973092486, 0.6092292771");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1439555395, 0.2692401228, 0.3746275228", \
                        "0.0825478084, 0.2006568076, 0.2921834329", \
                        "0.1036839084, 0.2190322084, 0.3025828807");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1278117931, -0.3177125352, -0.5743185363", \
                        "-0.0589370222, -0.2506892783, -0.5371197571", \
                        "-0.0271621402, -0.2213174090, -0.5125194911");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0848568717, -0.2014090520, -0.2738374520", \
                        "-0.0548010619, -0.1677690371, -0.2454734362", \
                        "-0.0813324764, -0.1942393764, -0.2703298764");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("SE") {
            capacitance : 0.0045578186;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0045518372;
            max_transition : 1.5000000000;
            nextstate_type : "scan_enable";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0045638000;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2576085932, 0.4432721215, 0.7476323619", \
                        "0.1582744141, 0.3452309191, 0.6483169750", \
                        "0.1629673689, 0.3344549785, 0.6093518507");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.4690546070, 0.5362087676, 0.5332453776", \
                        "0.3696540754, 0.4368987006, 0.4416454762", \
                        "0.3335693970, 0.4019808350, 0.4518947990");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1445910009, -0.3171419852, -0.5196054333", \
                        "-0.0769577556, -0.2601718363, -0.4884347097", \
                        "-0.0451828736, -0.2343486500, -0.5150115264");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1323206597, -0.2797355520, -0.3562502508", \
                        "-0.1052503616, -0.2499922804, -0.3140195721", \
                        "-0.1348638811, -0.2794454947, -0.2927843576");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("SI") {
            capacitance : 0.0018392650;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0018274300;
            max_transition : 1.5000000000;
            nextstate_type : "scan_in";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018511000;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.4648403955, 0.6264684522, 0.9258193936", \
                        "0.3668775692, 0.5280854406, 0.8291805165", \
                        "0.3357622366, 0.4991594962, 0.8015182589");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2143717487, 0.3427418900, 0.4916945953", \
                        "0.1470148509, 0.2726129337, 0.4150668891", \
                        "0.1697924029, 0.2953178534, 0.4350544202");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.2521784039, -0.4179182043, -0.6745242055", \
                        "-0.2302958130, -0.3944699944, -0.6809004732", \
                        "-0.2220997015, -0.3865139356, -0.6777160177");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1422785428, -0.2671024498, -0.3981150290", \
                        "-0.1154484872, -0.2388752100, -0.3734544093", \
                        "-0.1449676580, -0.2701674528, -0.4037441675");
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
                    values("0.0475677450, 0.0458995734, 0.0405563616, 0.0231677190, -0.0343167930, -0.2213301150, -0.8217939150", \
                        "0.0475757280, 0.0459093564, 0.0405693846, 0.0231631020, -0.0343183500, -0.2213781120, -0.8218269720", \
                        "0.0475684380, 0.0458966664, 0.0405590346, 0.0231475320, -0.0343407600, -0.2213526420, -0.8218326420", \
                        "0.0476043480, 0.0459376164, 0.0405940446, 0.0231794820, -0.0343217700, -0.2213086320, -0.8217639720", \
                        "0.0477840420, 0.0461149704, 0.0407722986, 0.0233613360, -0.0341057160, -0.2210727780, -0.8216020980", \
                        "0.0476969850, 0.0460261134, 0.0406838016, 0.0232681590, -0.0342138330, -0.2211781950, -0.8218939950", \
                        "0.0478337940, 0.0461661624, 0.0408204306, 0.0234026280, -0.0340871040, -0.2211540660, -0.8216882460");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011820, 0.0051275690, 0.0164203500, 0.0525839300, 0.1683929000, 0.5392554000");
                    values("0.0494779050, 0.0513690534, 0.0573631416, 0.0762804990, 0.1358071470, 0.3244180050, 0.9250801650", \
                        "0.0495209880, 0.0514031364, 0.0573677046, 0.0762604020, 0.1358401500, 0.3243952080, 0.9250681680", \
                        "0.0495457380, 0.0514120464, 0.0573690546, 0.0762680520, 0.1357385400, 0.3243961980, 0.9251015580", \
                        "0.0495218880, 0.0513826164, 0.0573219846, 0.0761837220, 0.1356851700, 0.3244040280, 0.9251471880", \
                        "0.0495343620, 0.0513909504, 0.0573326586, 0.0761938560, 0.1357710840, 0.3243351420, 0.9254221020", \
                        "0.0492264450, 0.0510859134, 0.0570202416, 0.0758880990, 0.1354466070, 0.3241150650, 0.9253694250", \
                        "0.0490759740, 0.0509341824, 0.0568668906, 0.0757325880, 0.1352837160, 0.3238387740, 0.9251687340");
                }
            }
            max_capacitance : 0.5392550000;
            max_transition : 1.6671860000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011800, 0.0051275700, 0.0164203000, 0.0525839000, 0.1683930000, 0.5392550000");
                    values("0.3198410667, 0.3229218667, 0.3310340667, 0.3496868667, 0.3904121667, 0.4915984667, 0.7960532667", \
                        "0.3246650667, 0.3277486667, 0.3358926667, 0.3545079667, 0.3951178667, 0.4963317667, 0.8008665667", \
                        "0.3358013833, 0.3389035833, 0.3470479833, 0.3656852833, 0.4064333833, 0.5071748833, 0.8117661833", \
                        "0.3599759333, 0.3630638333, 0.3712246333, 0.3898764333, 0.4306571333, 0.5314983333, 0.8362174333", \
                        "0.3974436333, 0.4005289333, 0.4086771333, 0.4273412333, 0.4681533333, 0.5696964333, 0.8724848333", \
                        "0.4438341667, 0.4469311667, 0.4550721667, 0.4737301667, 0.5145351667, 0.6160441667, 0.9189781667", \
                        "0.4857130000, 0.4888040000, 0.4969590000, 0.5156070000, 0.5563990000, 0.6578550000, 0.9624870000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011800, 0.0051275700, 0.0164203000, 0.0525839000, 0.1683930000, 0.5392550000");
                    values("0.3321719667, 0.3360319667, 0.3466598667, 0.3748247667, 0.4545963667, 0.7009146667, 1.4856186667", \
                        "0.3370188667, 0.3408762667, 0.3515407667, 0.3795983667, 0.4591787667, 0.7057135667, 1.4905021667", \
                        "0.3479695833, 0.3518323833, 0.3625135833, 0.3906503833, 0.4702012833, 0.7164872833, 1.5014275833", \
                        "0.3718872333, 0.3757490333, 0.3864359333, 0.4145819333, 0.4943683333, 0.7401775333, 1.5253213333", \
                        "0.4098298333, 0.4136964333, 0.4243831333, 0.4525473333, 0.5324695333, 0.7779148333, 1.5630198333", \
                        "0.4574791667, 0.4613451667, 0.4720321667, 0.5001951667, 0.5800111667, 0.8262551667, 1.6097841667", \
                        "0.5021230000, 0.5059900000, 0.5166760000, 0.5448230000, 0.6246900000, 0.8712440000, 1.6549100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011800, 0.0051275700, 0.0164203000, 0.0525839000, 0.1683930000, 0.5392550000");
                    values("0.0226004000, 0.0244206000, 0.0293840000, 0.0428022000, 0.0806001000, 0.2023282000, 0.6129584000", \
                        "0.0226118000, 0.0244288000, 0.0293568000, 0.0428175000, 0.0806447000, 0.2021607000, 0.6127958000", \
                        "0.0226231000, 0.0243839000, 0.0293871000, 0.0427891000, 0.0805675000, 0.2022858000, 0.6118802000", \
                        "0.0225634000, 0.0244276000, 0.0293794000, 0.0427987000, 0.0806400000, 0.2023120000, 0.6129719000", \
                        "0.0225876000, 0.0243925000, 0.0294358000, 0.0428015000, 0.0805825000, 0.2020533000, 0.6126518000", \
                        "0.0225843000, 0.0243867000, 0.0294270000, 0.0427900000, 0.0806540000, 0.2021200000, 0.6126720000", \
                        "0.0226120000, 0.0243630000, 0.0293870000, 0.0427910000, 0.0806200000, 0.2023340000, 0.6119320000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011800, 0.0051275700, 0.0164203000, 0.0525839000, 0.1683930000, 0.5392550000");
                    values("0.0266605000, 0.0297730000, 0.0396869000, 0.0716565000, 0.1791742000, 0.5312815000, 1.6670924000", \
                        "0.0266374000, 0.0298028000, 0.0396917000, 0.0718168000, 0.1791039000, 0.5313819000, 1.6667777000", \
                        "0.0266309000, 0.0297534000, 0.0396829000, 0.0718125000, 0.1791942000, 0.5315933000, 1.6661668000", \
                        "0.0266297000, 0.0297432000, 0.0396838000, 0.0717553000, 0.1792002000, 0.5320085000, 1.6669546000", \
                        "0.0266445000, 0.0298087000, 0.0396760000, 0.0718071000, 0.1791974000, 0.5319771000, 1.6667700000", \
                        "0.0266350000, 0.0297850000, 0.0396980000, 0.0718130000, 0.1790860000, 0.5313540000, 1.6668060000", \
                        "0.0266020000, 0.0297870000, 0.0396880000, 0.0716980000, 0.1792090000, 0.5315050000, 1.6671860000");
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
                    values("0.0000000000, -0.0012371616, -0.0045867762, -0.0134739162, -0.0371590020, -0.0991420020, -0.2624234400", \
                        "0.0000000000, -0.0012441816, -0.0045783162, -0.0135262962, -0.0371798820, -0.0992176020, -0.2625199200", \
                        "0.0000000000, -0.0012479616, -0.0045835362, -0.0135358362, -0.0371626020, -0.0991627020, -0.2624616000", \
                        "0.0000000000, -0.0012440016, -0.0045838962, -0.0135115362, -0.0371811420, -0.0992174220, -0.2624412600", \
                        "0.0000000000, -0.0012452616, -0.0045797562, -0.0134998362, -0.0371591820, -0.0994580820, -0.2625399000", \
                        "0.0000000000, -0.0012436416, -0.0045793962, -0.0135190962, -0.0371017620, -0.0992219220, -0.2624630400", \
                        "0.0000000000, -0.0012449016, -0.0045793962, -0.0135196362, -0.0371786220, -0.0992759220, -0.2627834400");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621240600, 0.1629738000");
                    values("0.0000000000, 0.0013523184, 0.0049181238, 0.0135514638, 0.0329526180, 0.0806103180, 0.2039662800", \
                        "0.0000000000, 0.0013631184, 0.0049021038, 0.0136529838, 0.0332926380, 0.0812230380, 0.2037996000", \
                        "0.0000000000, 0.0013591584, 0.0049058838, 0.0138175038, 0.0341053380, 0.0826986780, 0.2060726400", \
                        "0.0000000000, 0.0013591584, 0.0048945438, 0.0140061438, 0.0354790980, 0.0855131580, 0.2097169200", \
                        "0.0000000000, 0.0013580784, 0.0049003038, 0.0141721038, 0.0368856180, 0.0906427980, 0.2178921600", \
                        "0.0000000000, 0.0013611384, 0.0049060638, 0.0141089238, 0.0378786780, 0.0966922380, 0.2314026000", \
                        "0.0000000000, 0.0013595184, 0.0048904038, 0.0141668838, 0.0376563780, 0.0998442180, 0.2488843800");
                }
            }
            max_capacitance : 0.1629740000;
            max_transition : 4.3961240000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.3341295667, 0.3454141667, 0.3657119667, 0.4034922667, 0.4842245667, 0.6834856667, 1.2036976667", \
                        "0.3389567667, 0.3502302667, 0.3705552667, 0.4082750667, 0.4887538667, 0.6882956667, 1.2085541667", \
                        "0.3500998833, 0.3613694833, 0.3817066833, 0.4194845833, 0.5001936833, 0.6991968833, 1.2194155833", \
                        "0.3742677333, 0.3855350333, 0.4058883333, 0.4436812333, 0.5244207333, 0.7235572333, 1.2439193333", \
                        "0.4117321333, 0.4230048333, 0.4433500333, 0.4811502333, 0.5619698333, 0.7613468333, 1.2803808333", \
                        "0.4581231667, 0.4693921667, 0.4897361667, 0.5275391667, 0.6083511667, 0.8083141667, 1.3265761667", \
                        "0.5000010000, 0.5112720000, 0.5316170000, 0.5694120000, 0.6502090000, 0.8502410000, 1.3691610000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.3648642667, 0.3834037667, 0.4260825667, 0.5325218667, 0.8077798667, 1.5268726667, 3.4108076667", \
                        "0.3697084667, 0.3882632667, 0.4309432667, 0.5370947667, 0.8125956667, 1.5316891667, 3.4155841667", \
                        "0.3806610833, 0.3992223833, 0.4419420833, 0.5483423833, 0.8233361833, 1.5424375833, 3.4263475833", \
                        "0.4045758333, 0.4231397333, 0.4658705333, 0.5722414333, 0.8471942333, 1.5665303333, 3.4504563333", \
                        "0.4425216333, 0.4610855333, 0.5038220333, 0.6102537333, 0.8857608333, 1.6038228333, 3.4881088333", \
                        "0.4901711667, 0.5087361667, 0.5514711667, 0.6578891667, 0.9334301667, 1.6515271667, 3.5346701667", \
                        "0.5348170000, 0.5533820000, 0.5961150000, 0.7025280000, 0.9779860000, 1.6969810000, 3.5799420000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0315945000, 0.0380518000, 0.0512195000, 0.0841062000, 0.1768714000, 0.4355557000, 1.1275982000", \
                        "0.0315896000, 0.0380536000, 0.0512088000, 0.0841414000, 0.1768826000, 0.4355445000, 1.1277211000", \
                        "0.0315983000, 0.0380514000, 0.0512164000, 0.0841254000, 0.1768743000, 0.4355479000, 1.1276196000", \
                        "0.0316035000, 0.0380408000, 0.0512280000, 0.0841093000, 0.1769023000, 0.4355334000, 1.1277079000", \
                        "0.0315993000, 0.0380445000, 0.0512291000, 0.0841088000, 0.1768809000, 0.4355771000, 1.1276950000", \
                        "0.0316010000, 0.0380340000, 0.0512050000, 0.0841550000, 0.1768740000, 0.4355320000, 1.1273000000", \
                        "0.0315910000, 0.0380330000, 0.0512270000, 0.0840950000, 0.1768870000, 0.4355290000, 1.1269030000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0533668000, 0.0727271000, 0.1248726000, 0.2712609000, 0.6633228000, 1.6934074000, 4.3954840000", \
                        "0.0533848000, 0.0727200000, 0.1248571000, 0.2712490000, 0.6633125000, 1.6934062000, 4.3961240000", \
                        "0.0533708000, 0.0727040000, 0.1248634000, 0.2712909000, 0.6633007000, 1.6933209000, 4.3956760000", \
                        "0.0533872000, 0.0727192000, 0.1248678000, 0.2712786000, 0.6632951000, 1.6933563000, 4.3958070000", \
                        "0.0533657000, 0.0727339000, 0.1248556000, 0.2713002000, 0.6633197000, 1.6931890000, 4.3952510000", \
                        "0.0533910000, 0.0727170000, 0.1248550000, 0.2712900000, 0.6632400000, 1.6934150000, 4.3960780000", \
                        "0.0533710000, 0.0727350000, 0.1248260000, 0.2713000000, 0.6632440000, 1.6931950000, 4.3959450000");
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
