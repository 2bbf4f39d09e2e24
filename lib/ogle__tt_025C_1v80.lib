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
            value : 0.0262746000;
            when : "!CLK&!D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0146804220;
            when : "!CLK&!D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0263244600;
            when : "!CLK&!D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0147285360;
            when : "!CLK&!D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0286308000;
            when : "!CLK&!D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0170243460;
            when : "!CLK&!D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0278398800;
            when : "!CLK&!D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0161104500;
            when : "!CLK&!D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0319140000;
            when : "!CLK&D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0201814200;
            when : "!CLK&D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0319078800;
            when : "!CLK&D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0201753000;
            when : "!CLK&D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0287481600;
            when : "!CLK&D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0171375660;
            when : "!CLK&D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0304304400;
            when : "!CLK&D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0186921000;
            when : "!CLK&D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0250777800;
            when : "CLK&!D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0122509620;
            when : "CLK&!D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0251227800;
            when : "CLK&!D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0122982660;
            when : "CLK&!D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0274147200;
            when : "CLK&!D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0145976580;
            when : "CLK&!D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0302209200;
            when : "CLK&!D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0172611000;
            when : "CLK&!D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0342765000;
            when : "CLK&D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0213296400;
            when : "CLK&D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0342723600;
            when : "CLK&D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0213294600;
            when : "CLK&D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0275326200;
            when : "CLK&D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0147192660;
            when : "CLK&D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0327963600;
            when : "CLK&D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0198453600;
            when : "CLK&D&SE&SI&Q";
        }
        area : 32.5312000000;
        cell_footprint : "og_sdfso";
        cell_leakage_power : 0.0231608160;
        dont_touch : false;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SE) | (SE&SI)";
        }
        pin ("CLK") {
            capacitance : 0.0019221206;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0019185856;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0183055500, 0.0181988100, 0.0180643500, 0.0179475030, 0.0178314030, 0.0180570600, 0.0191501100");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0132427350, 0.0131827320, 0.0130593510, 0.0128337390, 0.0125768160, 0.0128994840, 0.0137661660");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0019256556;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2552526360, 0.8333333333, 2.5000000000");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2063559693, 0.8333333333, 2.5000000000");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("D") {
            capacitance : 0.0024736975;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0024667228;
            max_transition : 1.5000000000;
            nextstate_type : "data";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0024806722;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2386879980, 0.4341810076, 0.7498027901", \
                        "0.1407243749, 0.3368335214, 0.6486664744", \
                        "0.1033317706, 0.2973079079, 0.6092285373");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1439541440, 0.2692383148, 0.3746257148", \
                        "0.0825462112, 0.2006554326, 0.2921820120", \
                        "0.1036833112, 0.2190316112, 0.3025816874");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1278215178, -0.3177135501, -0.5743221802", \
                        "-0.0589389942, -0.2506896863, -0.5371196987", \
                        "-0.0271601263, -0.2213180597, -0.5125197817");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0848573875, -0.2014089060, -0.2738373060", \
                        "-0.0548004847, -0.1677682870, -0.2454732139", \
                        "-0.0813319955, -0.1942388955, -0.2703293955");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("SE") {
            capacitance : 0.0045579539;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0045522078;
            max_transition : 1.5000000000;
            nextstate_type : "scan_enable";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0045637000;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2566909454, 0.4433576276, 0.7476549668", \
                        "0.1587273222, 0.3452040692, 0.6483526691", \
                        "0.1629380183, 0.3344808059, 0.6093809135");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.4690978628, 0.5362217430, 0.5332629075", \
                        "0.3696774917, 0.4369168438, 0.4417762547", \
                        "0.3335413452, 0.4019971005, 0.4520307438");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1445968894, -0.3171608268, -0.5196220528", \
                        "-0.0770333318, -0.2601963919, -0.4884513849", \
                        "-0.0452544639, -0.2343759124, -0.5150278401");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1324313062, -0.2798481060, -0.3562624824", \
                        "-0.1053667636, -0.2501132085, -0.3140473344", \
                        "-0.1353131320, -0.2794520994, -0.2928254144");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("SI") {
            capacitance : 0.0018392728;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0018274400;
            max_transition : 1.5000000000;
            nextstate_type : "scan_in";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018511056;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.4651790181, 0.6264527507, 0.9258664899", \
                        "0.3664763928, 0.5280600916, 0.8291891360", \
                        "0.3357718473, 0.4991549389, 0.8015182032");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2143924512, 0.3427493166, 0.4917019533", \
                        "0.1470263020, 0.2726202559, 0.4150719484", \
                        "0.1698071923, 0.2953255408, 0.4350574747");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.2526667373, -0.4179693627, -0.6745779928", \
                        "-0.2302884072, -0.3944709952, -0.6809010075", \
                        "-0.2220883531, -0.3865151723, -0.6777168944");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1423093314, -0.2671138113, -0.3981438916", \
                        "-0.1154737856, -0.2388870370, -0.3734539995", \
                        "-0.1449890125, -0.2701738103, -0.4037485050");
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
                    values("0.0475679250, 0.0458997534, 0.0405572616, 0.0231671790, -0.0343245330, -0.2213477550, -0.8218403550", \
                        "0.0475759080, 0.0459097164, 0.0405701046, 0.0231629220, -0.0343262700, -0.2214002520, -0.8218446120", \
                        "0.0475686090, 0.0458970174, 0.0405597456, 0.0231477030, -0.0343492290, -0.2213630910, -0.8218310310", \
                        "0.0476045010, 0.0459377694, 0.0405947376, 0.0231794550, -0.0343298970, -0.2213360190, -0.8217816390", \
                        "0.0477840240, 0.0461151324, 0.0407730006, 0.0233609580, -0.0341131140, -0.2210898960, -0.8216201160", \
                        "0.0476971560, 0.0460266444, 0.0406845126, 0.0232679700, -0.0342214020, -0.2211936840, -0.8219118240", \
                        "0.0478339740, 0.0461667024, 0.0408213306, 0.0234024480, -0.0340948440, -0.2211664860, -0.8217058860");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011820, 0.0051275690, 0.0164203500, 0.0525839300, 0.1683929000, 0.5392554000");
                    values("0.0494779050, 0.0513692334, 0.0573633216, 0.0762792390, 0.1357963470, 0.3243802050, 0.9250081650", \
                        "0.0495209880, 0.0514033164, 0.0573677046, 0.0762587820, 0.1358293500, 0.3243610080, 0.9249781680", \
                        "0.0495457290, 0.0514122174, 0.0573690456, 0.0762666030, 0.1357277310, 0.3243529890, 0.9250295490", \
                        "0.0495218610, 0.0513825894, 0.0573221376, 0.0761822550, 0.1356743430, 0.3243662010, 0.9250751610", \
                        "0.0495343440, 0.0513911124, 0.0573326406, 0.0761922180, 0.1357620660, 0.3243027240, 0.9253500840", \
                        "0.0492264360, 0.0510859044, 0.0570204126, 0.0758864700, 0.1354357980, 0.3240880560, 0.9252974160", \
                        "0.0490759740, 0.0509341824, 0.0568670706, 0.0757309680, 0.1352747160, 0.3238099740, 0.9251147340");
                }
            }
            max_capacitance : 0.5392550000;
            max_transition : 1.6719010000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011800, 0.0051275700, 0.0164203000, 0.0525839000, 0.1683930000, 0.5392550000");
                    values("0.3198557667, 0.3229457667, 0.3310783667, 0.3497686667, 0.3905652667, 0.4919509667, 0.7970362667", \
                        "0.3246796667, 0.3277725667, 0.3359383667, 0.3545892667, 0.3952706667, 0.4966798667, 0.8018441667", \
                        "0.3358160833, 0.3389280833, 0.3470920833, 0.3657674833, 0.4065868833, 0.5075231833, 0.8127372833", \
                        "0.3599910333, 0.3630878333, 0.3712686333, 0.3899581333, 0.4308106333, 0.5318526333, 0.8371951333", \
                        "0.3974589333, 0.4005533333, 0.4087217333, 0.4274233333, 0.4683070333, 0.5700433333, 0.8734508333", \
                        "0.4438491667, 0.4469561667, 0.4551171667, 0.4738131667, 0.5146891667, 0.6163901667, 0.9199541667", \
                        "0.4857290000, 0.4888290000, 0.4970040000, 0.5156900000, 0.5565520000, 0.6582030000, 0.9634660000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011800, 0.0051275700, 0.0164203000, 0.0525839000, 0.1683930000, 0.5392550000");
                    values("0.3321871667, 0.3360555667, 0.3467020667, 0.3749039667, 0.4547669667, 0.7013633667, 1.4872726667", \
                        "0.3370339667, 0.3408997667, 0.3515828667, 0.3796771667, 0.4593380667, 0.7061840667, 1.4918571667", \
                        "0.3479847833, 0.3518559833, 0.3625557833, 0.3907287833, 0.4703754833, 0.7169884833, 1.5028075833", \
                        "0.3719023333, 0.3757727333, 0.3864781333, 0.4146612333, 0.4945418333, 0.7408577333, 1.5268193333", \
                        "0.4098452333, 0.4137201333, 0.4244253333, 0.4526258333, 0.5326432333, 0.7783858333, 1.5644758333", \
                        "0.4574941667, 0.4613691667, 0.4720751667, 0.5002741667, 0.5801801667, 0.8266981667, 1.6111861667", \
                        "0.5021390000, 0.5060140000, 0.5167190000, 0.5449030000, 0.6248620000, 0.8716800000, 1.6563690000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011800, 0.0051275700, 0.0164203000, 0.0525839000, 0.1683930000, 0.5392550000");
                    values("0.0226014000, 0.0244240000, 0.0294025000, 0.0428669000, 0.0809092000, 0.2035293000, 0.6168263000", \
                        "0.0226125000, 0.0244314000, 0.0293696000, 0.0428860000, 0.0809577000, 0.2032300000, 0.6164620000", \
                        "0.0226230000, 0.0243890000, 0.0294069000, 0.0428656000, 0.0809234000, 0.2033605000, 0.6155814000", \
                        "0.0225653000, 0.0244297000, 0.0293995000, 0.0428656000, 0.0809454000, 0.2032130000, 0.6166815000", \
                        "0.0225889000, 0.0243933000, 0.0294505000, 0.0428797000, 0.0809342000, 0.2033064000, 0.6165970000", \
                        "0.0225861000, 0.0243912000, 0.0294430000, 0.0428570000, 0.0809590000, 0.2033660000, 0.6162890000", \
                        "0.0226130000, 0.0243660000, 0.0294070000, 0.0428660000, 0.0809290000, 0.2034150000, 0.6159130000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011800, 0.0051275700, 0.0164203000, 0.0525839000, 0.1683930000, 0.5392550000");
                    values("0.0266624000, 0.0297807000, 0.0397196000, 0.0717935000, 0.1796224000, 0.5328255000, 1.6707146000", \
                        "0.0266408000, 0.0298093000, 0.0397240000, 0.0719455000, 0.1795851000, 0.5329191000, 1.6717455000", \
                        "0.0266314000, 0.0297580000, 0.0397158000, 0.0719357000, 0.1796455000, 0.5328441000, 1.6698688000", \
                        "0.0266320000, 0.0297474000, 0.0397164000, 0.0718919000, 0.1796483000, 0.5333143000, 1.6710024000", \
                        "0.0266453000, 0.0298165000, 0.0397128000, 0.0719295000, 0.1796462000, 0.5333728000, 1.6713740000", \
                        "0.0266390000, 0.0297930000, 0.0397300000, 0.0719380000, 0.1795560000, 0.5328740000, 1.6716090000", \
                        "0.0266020000, 0.0297970000, 0.0397230000, 0.0718390000, 0.1796490000, 0.5331360000, 1.6719010000");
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
                    values("0.0000000000, -0.0012371616, -0.0045867762, -0.0134746362, -0.0371600820, -0.0991430820, -0.2624286600", \
                        "0.0000000000, -0.0012443616, -0.0045788562, -0.0135270162, -0.0371809620, -0.0992181420, -0.2625201000", \
                        "0.0000000000, -0.0012481416, -0.0045838962, -0.0135363762, -0.0371635020, -0.0991637820, -0.2624626800", \
                        "0.0000000000, -0.0012441816, -0.0045840762, -0.0135120762, -0.0371820420, -0.0992185020, -0.2624437800", \
                        "0.0000000000, -0.0012452616, -0.0045799362, -0.0135001962, -0.0371613420, -0.0994588020, -0.2625408000", \
                        "0.0000000000, -0.0012438216, -0.0045797562, -0.0135198162, -0.0371026620, -0.0992273220, -0.2624641200", \
                        "0.0000000000, -0.0012450816, -0.0045797562, -0.0135203562, -0.0371786220, -0.0992768220, -0.2627850600");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621240600, 0.1629738000");
                    values("0.0000000000, 0.0013523184, 0.0049175838, 0.0135446238, 0.0329220180, 0.0805239180, 0.2037232800", \
                        "0.0000000000, 0.0013631184, 0.0049017438, 0.0136472238, 0.0332638380, 0.0811330380, 0.2035584000", \
                        "0.0000000000, 0.0013593384, 0.0049058838, 0.0138130038, 0.0340786980, 0.0826104780, 0.2058332400", \
                        "0.0000000000, 0.0013591584, 0.0048945438, 0.0140043438, 0.0354583980, 0.0854321580, 0.2094793200", \
                        "0.0000000000, 0.0013580784, 0.0049003038, 0.0141719238, 0.0368755380, 0.0905743980, 0.2176617600", \
                        "0.0000000000, 0.0013611384, 0.0049060638, 0.0141089238, 0.0378772380, 0.0966508380, 0.2311992000", \
                        "0.0000000000, 0.0013595184, 0.0048904038, 0.0141652638, 0.0376565580, 0.0998370180, 0.2487475800");
                }
            }
            max_capacitance : 0.1629740000;
            max_transition : 4.4009000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.3341281667, 0.3454127667, 0.3657117667, 0.4034911667, 0.4842233667, 0.6834842667, 1.2036966667", \
                        "0.3389553667, 0.3502288667, 0.3705541667, 0.4082738667, 0.4887520667, 0.6882945667, 1.2085521667", \
                        "0.3500983833, 0.3613680833, 0.3817055833, 0.4194833833, 0.5001922833, 0.6991957833, 1.2194145833", \
                        "0.3742662333, 0.3855336333, 0.4058872333, 0.4436801333, 0.5244193333, 0.7235555333, 1.2439173333", \
                        "0.4117308333, 0.4230036333, 0.4433491333, 0.4811492333, 0.5619686333, 0.7613458333, 1.2803778333", \
                        "0.4581221667, 0.4693911667, 0.4897351667, 0.5275381667, 0.6083501667, 0.8083291667, 1.3265661667", \
                        "0.5000000000, 0.5112710000, 0.5316160000, 0.5694110000, 0.6502080000, 0.8502400000, 1.3691680000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.3648839667, 0.3834301667, 0.4261264667, 0.5326109667, 0.8079858667, 1.5273816667, 3.4121136667", \
                        "0.3697280667, 0.3882895667, 0.4309864667, 0.5371840667, 0.8128013667, 1.5321991667, 3.4168971667", \
                        "0.3806806833, 0.3992486833, 0.4419856833, 0.5484298833, 0.8235420833, 1.5429475833, 3.4276585833", \
                        "0.4045954333, 0.4231661333, 0.4659141333, 0.5723293333, 0.8474000333, 1.5670413333, 3.4517673333", \
                        "0.4425413333, 0.4611120333, 0.5038656333, 0.6103423333, 0.8859678333, 1.6043348333, 3.4894258333", \
                        "0.4901911667, 0.5087631667, 0.5515151667, 0.6579781667, 0.9336361667, 1.6520361667, 3.5359741667", \
                        "0.5348370000, 0.5534090000, 0.5961590000, 0.7026170000, 0.9781930000, 1.6974940000, 3.5812640000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0315957000, 0.0380528000, 0.0512250000, 0.0841079000, 0.1768719000, 0.4355560000, 1.1275990000", \
                        "0.0315909000, 0.0380548000, 0.0512108000, 0.0841430000, 0.1768834000, 0.4355454000, 1.1277217000", \
                        "0.0315996000, 0.0380525000, 0.0512184000, 0.0841272000, 0.1768755000, 0.4355484000, 1.1276212000", \
                        "0.0316048000, 0.0380419000, 0.0512299000, 0.0841109000, 0.1769029000, 0.4355342000, 1.1277075000", \
                        "0.0316006000, 0.0380456000, 0.0512311000, 0.0841103000, 0.1768817000, 0.4355777000, 1.1276940000", \
                        "0.0316020000, 0.0380350000, 0.0512070000, 0.0841560000, 0.1768760000, 0.4355830000, 1.1273530000", \
                        "0.0315930000, 0.0380350000, 0.0512290000, 0.0840970000, 0.1768880000, 0.4355290000, 1.1267400000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0533915000, 0.0727771000, 0.1249841000, 0.2715304000, 0.6640184000, 1.6952395000, 4.4005870000", \
                        "0.0534108000, 0.0727672000, 0.1249710000, 0.2715175000, 0.6640062000, 1.6952359000, 4.4009000000", \
                        "0.0533980000, 0.0727508000, 0.1249732000, 0.2715625000, 0.6639922000, 1.6951702000, 4.4005120000", \
                        "0.0534130000, 0.0727663000, 0.1249782000, 0.2715495000, 0.6639867000, 1.6951989000, 4.4006350000", \
                        "0.0533930000, 0.0727825000, 0.1249649000, 0.2715776000, 0.6640160000, 1.6950380000, 4.4001800000", \
                        "0.0534170000, 0.0727690000, 0.1249640000, 0.2715690000, 0.6639250000, 1.6952390000, 4.4008440000", \
                        "0.0533990000, 0.0727830000, 0.1249340000, 0.2715780000, 0.6639630000, 1.6949760000, 4.4006460000");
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
