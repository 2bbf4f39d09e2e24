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
            value : 0.0261921600;
            when : "!CLK&!D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0145923120;
            when : "!CLK&!D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0262368000;
            when : "!CLK&!D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0146347020;
            when : "!CLK&!D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0286095600;
            when : "!CLK&!D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0170061300;
            when : "!CLK&!D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0278760600;
            when : "!CLK&!D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0161435700;
            when : "!CLK&!D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0303235200;
            when : "!CLK&D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0185936400;
            when : "!CLK&D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0303159600;
            when : "!CLK&D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0185896800;
            when : "!CLK&D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0286988400;
            when : "!CLK&D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0170988660;
            when : "!CLK&D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0303809400;
            when : "!CLK&D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0186451200;
            when : "!CLK&D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0250140600;
            when : "CLK&!D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0121949640;
            when : "CLK&!D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0250628400;
            when : "CLK&!D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0122454360;
            when : "CLK&!D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0274338000;
            when : "CLK&!D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0146167020;
            when : "CLK&!D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0302670000;
            when : "CLK&!D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0173217060;
            when : "CLK&!D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0327141000;
            when : "CLK&D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0197746200;
            when : "CLK&D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0327101400;
            when : "CLK&D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0197634600;
            when : "CLK&D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0275239800;
            when : "CLK&D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0147093660;
            when : "CLK&D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0327713400;
            when : "CLK&D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0198270000;
            when : "CLK&D&SE&SI&Q";
        }
        area : 32.5312000000;
        cell_footprint : "og_sdfso";
        cell_leakage_power : 0.0227465117;
        dont_touch : false;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SE) | (SE&SI)";
        }
        pin ("CLK") {
            capacitance : 0.0018666189;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0018628433;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0181849500, 0.0180893700, 0.0179626950, 0.0178509960, 0.0177026310, 0.0179133390, 0.0189805500");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0132464970, 0.0131861880, 0.0130633380, 0.0128458710, 0.0125936100, 0.0128091960, 0.0136714230");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018703944;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2583746525, 0.8333333333, 2.5000000000");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2177105579, 0.8333333333, 2.5000000000");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("D") {
            capacitance : 0.0022660525;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0022625106;
            max_transition : 1.5000000000;
            nextstate_type : "data";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0022695944;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2485045129, 0.4455969391, 0.7733383596", \
                        "0.1451003705, 0.3435372629, 0.6690153253", \
                        "0.0984427215, 0.2967316898, 0.6196867308");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1499538552, 0.2831703484, 0.3981601459", \
                        "0.0842116879, 0.2083082696, 0.3137944435", \
                        "0.0972028169, 0.2201159443, 0.3155322037");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1373661195, -0.3320601195, -0.5973596195", \
                        "-0.0608752069, -0.2592313069, -0.5538277069", \
                        "-0.0236040948, -0.2219601948, -0.5238807948");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0910139613, -0.2144187576, -0.2993674991", \
                        "-0.0562797513, -0.1763752714, -0.2663056143", \
                        "-0.0757392431, -0.1961351477, -0.2836575397");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("SE") {
            capacitance : 0.0045112417;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0045049778;
            max_transition : 1.5000000000;
            nextstate_type : "scan_enable";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0045175056;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2689749780, 0.4477679281, 0.7468282611", \
                        "0.1655708356, 0.3456578474, 0.6428317446", \
                        "0.1623620287, 0.3360801257, 0.5966694899");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3829484684, 0.4552973503, 0.5102564459", \
                        "0.2795443260, 0.3517916629, 0.4252833657", \
                        "0.2328866771, 0.3057681464, 0.4291601462");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1560307273, -0.3295380460, -0.5325248918", \
                        "-0.0806354077, -0.2606581744, -0.4971126426", \
                        "-0.0433642956, -0.2263035081, -0.5056428408");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1289136012, -0.2746285387, -0.3174055421", \
                        "-0.0964635935, -0.2394417707, -0.2541831290", \
                        "-0.1186217712, -0.2146093678, -0.2208877531");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("SI") {
            capacitance : 0.0018335097;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0018215806;
            max_transition : 1.5000000000;
            nextstate_type : "scan_in";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018454389;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3798401870, 0.5587655717, 0.8810990881", \
                        "0.2764360446, 0.4556094964, 0.7794301142", \
                        "0.2344811174, 0.4144006599, 0.7384961893");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2141692190, 0.3397483902, 0.4897381877", \
                        "0.1413751923, 0.2654717741, 0.4097874364", \
                        "0.1555019171, 0.2810250599, 0.4194396710");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.2097826341, -0.3861433007, -0.6650071816", \
                        "-0.1630527243, -0.3430754910, -0.6450998387", \
                        "-0.1359482789, -0.3159710455, -0.6299400982");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1419769312, -0.2661348050, -0.3988660939", \
                        "-0.1099412891, -0.2336751170, -0.3680337509", \
                        "-0.1319071382, -0.2569620403, -0.3904765984");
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
                    values("0.0472306230, 0.0455565114, 0.0402120396, 0.0227751570, -0.0347912550, -0.2219143770, -0.8223819570", \
                        "0.0472432320, 0.0455718204, 0.0402212286, 0.0227694060, -0.0347982660, -0.2219156280, -0.8223932880", \
                        "0.0472404420, 0.0455672304, 0.0402198786, 0.0227594160, -0.0347835960, -0.2218791780, -0.8223876180", \
                        "0.0472651290, 0.0455960574, 0.0402415056, 0.0227776230, -0.0347697090, -0.2218676310, -0.8223436710", \
                        "0.0474259500, 0.0457539984, 0.0403971066, 0.0229526640, -0.0346069080, -0.2216490300, -0.8221358700", \
                        "0.0474256440, 0.0457506324, 0.0403914006, 0.0229370580, -0.0346225140, -0.2216982960, -0.8222781960", \
                        "0.0475100370, 0.0458384454, 0.0404732736, 0.0230275710, -0.0345415410, -0.2216769030, -0.8224114230");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011820, 0.0051275690, 0.0164203500, 0.0525839300, 0.1683929000, 0.5392554000");
                    values("0.0490858830, 0.0509811714, 0.0569986596, 0.0759363570, 0.1355459850, 0.3240632430, 0.9242304030", \
                        "0.0491526720, 0.0510335604, 0.0570157686, 0.0759171060, 0.1355522940, 0.3240065520, 0.9242727120", \
                        "0.0492058620, 0.0510784704, 0.0570399786, 0.0759413160, 0.1353979440, 0.3240178020, 0.9243415620", \
                        "0.0491950890, 0.0510583374, 0.0570005856, 0.0758700630, 0.1354192110, 0.3240642690, 0.9244690290", \
                        "0.0492054300, 0.0510639984, 0.0570057066, 0.0758627640, 0.1354752720, 0.3239889300, 0.9247572900", \
                        "0.0489851640, 0.0508399524, 0.0567786006, 0.0756246780, 0.1351246860, 0.3239119440, 0.9249917040", \
                        "0.0487723770, 0.0506331054, 0.0565739136, 0.0754174710, 0.1349968590, 0.3235609170, 0.9249574770");
                }
            }
            max_capacitance : 0.5392550000;
            max_transition : 1.7724206000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011800, 0.0051275700, 0.0164203000, 0.0525839000, 0.1683930000, 0.5392550000");
                    values("0.3289862667, 0.3321845667, 0.3405848667, 0.3597881667, 0.4014751667, 0.5037403667, 0.8092875667", \
                        "0.3337983667, 0.3370013667, 0.3454194667, 0.3646085667, 0.4061219667, 0.5084287667, 0.8139563667", \
                        "0.3449058833, 0.3481061833, 0.3565404833, 0.3757449833, 0.4174197833, 0.5192301833, 0.8248576833", \
                        "0.3695121333, 0.3727261333, 0.3811641333, 0.4003763333, 0.4420781333, 0.5442171333, 0.8495383333", \
                        "0.4090067333, 0.4122225333, 0.4206577333, 0.4398891333, 0.4816012333, 0.5842305333, 0.8882578333", \
                        "0.4591901667, 0.4623881667, 0.4708321667, 0.4900571667, 0.5317771667, 0.6343631667, 0.9387931667", \
                        "0.5082060000, 0.5114120000, 0.5198460000, 0.5390620000, 0.5807850000, 0.6832760000, 0.9886840000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011800, 0.0051275700, 0.0164203000, 0.0525839000, 0.1683930000, 0.5392550000");
                    values("0.3446650667, 0.3487169667, 0.3598996667, 0.3896162667, 0.4743891667, 0.7365488667, 1.5724776667", \
                        "0.3495008667, 0.3535548667, 0.3647650667, 0.3943742667, 0.4789517667, 0.7412981667, 1.5769931667", \
                        "0.3604212833, 0.3644835833, 0.3757051833, 0.4053800833, 0.4899201833, 0.7518640833, 1.5877305833", \
                        "0.3846614333, 0.3887204333, 0.3999482333, 0.4296509333, 0.5141765333, 0.7759259333, 1.6120953333", \
                        "0.4245263333, 0.4285876333, 0.4398187333, 0.4695320333, 0.5543560333, 0.8154488333, 1.6519118333", \
                        "0.4759761667, 0.4800371667, 0.4912721667, 0.5209851667, 0.6057921667, 0.8675791667, 1.7019341667", \
                        "0.5277350000, 0.5318000000, 0.5430290000, 0.5727440000, 0.6575210000, 0.9199740000, 1.7543500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011800, 0.0051275700, 0.0164203000, 0.0525839000, 0.1683930000, 0.5392550000");
                    values("0.0231714000, 0.0250642000, 0.0302293000, 0.0440049000, 0.0822874000, 0.2044820000, 0.6160622000", \
                        "0.0231721000, 0.0250483000, 0.0302156000, 0.0439800000, 0.0823373000, 0.2044406000, 0.6160794000", \
                        "0.0231595000, 0.0250761000, 0.0301760000, 0.0440061000, 0.0822966000, 0.2046802000, 0.6159781000", \
                        "0.0231679000, 0.0250260000, 0.0302179000, 0.0439937000, 0.0823107000, 0.2044342000, 0.6171767000", \
                        "0.0231780000, 0.0250290000, 0.0302002000, 0.0439837000, 0.0823624000, 0.2045289000, 0.6167280000", \
                        "0.0231770000, 0.0250550000, 0.0302040000, 0.0439670000, 0.0822010000, 0.2042360000, 0.6172160000", \
                        "0.0231740000, 0.0250630000, 0.0301970000, 0.0440030000, 0.0823570000, 0.2044070000, 0.6162680000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011800, 0.0051275700, 0.0164203000, 0.0525839000, 0.1683930000, 0.5392550000");
                    values("0.0275505000, 0.0308663000, 0.0414252000, 0.0755655000, 0.1899176000, 0.5650744000, 1.7702070000", \
                        "0.0275593000, 0.0308995000, 0.0413710000, 0.0755443000, 0.1897969000, 0.5650589000, 1.7723682000", \
                        "0.0275123000, 0.0308932000, 0.0414235000, 0.0755454000, 0.1899452000, 0.5651874000, 1.7724021000", \
                        "0.0275665000, 0.0308613000, 0.0414320000, 0.0755750000, 0.1897728000, 0.5650924000, 1.7724206000", \
                        "0.0275271000, 0.0308417000, 0.0414326000, 0.0755785000, 0.1897631000, 0.5649680000, 1.7722560000", \
                        "0.0275510000, 0.0308530000, 0.0413280000, 0.0756230000, 0.1898960000, 0.5647570000, 1.7717020000", \
                        "0.0275240000, 0.0309080000, 0.0414180000, 0.0755910000, 0.1898190000, 0.5650140000, 1.7723470000");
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
                    values("0.0000000000, -0.0012328416, -0.0045844362, -0.0135034362, -0.0371152620, -0.0992197620, -0.2625046200", \
                        "0.0000000000, -0.0012418416, -0.0045783162, -0.0134908362, -0.0371354220, -0.0992554020, -0.2625609600", \
                        "0.0000000000, -0.0012429216, -0.0045757962, -0.0134924562, -0.0370463220, -0.0992057220, -0.2624805000", \
                        "0.0000000000, -0.0012461616, -0.0045815562, -0.0135320562, -0.0370799820, -0.0992964420, -0.2624482800", \
                        "0.0000000000, -0.0012420216, -0.0045824562, -0.0135514962, -0.0372203820, -0.0994663620, -0.2625501600", \
                        "0.0000000000, -0.0012474216, -0.0045761562, -0.0134998362, -0.0371633220, -0.0991286820, -0.2627132400", \
                        "0.0000000000, -0.0012458016, -0.0045885762, -0.0135500562, -0.0372662820, -0.0992804220, -0.2626794000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621240600, 0.1629738000");
                    values("0.0000000000, 0.0013514184, 0.0049105638, 0.0134330238, 0.0327277980, 0.0802731780, 0.2034113400", \
                        "0.0000000000, 0.0013586184, 0.0049021038, 0.0135293238, 0.0331518780, 0.0809506980, 0.2033310600", \
                        "0.0000000000, 0.0013568184, 0.0049201038, 0.0138322638, 0.0339712380, 0.0822839580, 0.2054149200", \
                        "0.0000000000, 0.0013602384, 0.0049067838, 0.0140295438, 0.0354564180, 0.0852463980, 0.2091657600", \
                        "0.0000000000, 0.0013602384, 0.0048961638, 0.0141701238, 0.0370389780, 0.0904005180, 0.2172394800", \
                        "0.0000000000, 0.0013584384, 0.0048961638, 0.0141164838, 0.0379287180, 0.0965215980, 0.2309331600", \
                        "0.0000000000, 0.0013595184, 0.0049039038, 0.0141154038, 0.0378221580, 0.0997997580, 0.2485717200");
                }
            }
            max_capacitance : 0.1629740000;
            max_transition : 4.4011960000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.3439721667, 0.3556495667, 0.3765579667, 0.4151375667, 0.4966071667, 0.6963644667, 1.2166016667", \
                        "0.3487843667, 0.3604530667, 0.3813910667, 0.4199010667, 0.5011452667, 0.7010517667, 1.2212761667", \
                        "0.3598863833, 0.3715501833, 0.3924984833, 0.4310618833, 0.5125215833, 0.7119041833, 1.2321295833", \
                        "0.3844977333, 0.3961612333, 0.4171107333, 0.4556991333, 0.5372025333, 0.7364578333, 1.2568803333", \
                        "0.4239929333, 0.4356579333, 0.4566101333, 0.4952019333, 0.5767529333, 0.7764678333, 1.2948158333", \
                        "0.4741681667, 0.4858381667, 0.5067861667, 0.5453781667, 0.6269191667, 0.8271191667, 1.3451201667", \
                        "0.5231820000, 0.5348480000, 0.5557950000, 0.5943910000, 0.6759240000, 0.8759760000, 1.3956900000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.3765903667, 0.3953483667, 0.4382705667, 0.5447860667, 0.8202767667, 1.5397536667, 3.4246956667", \
                        "0.3814244667, 0.4001962667, 0.4431017667, 0.5493218667, 0.8249611667, 1.5444631667, 3.4294031667", \
                        "0.3923497833, 0.4111265833, 0.4540639833, 0.5605438833, 0.8355516833, 1.5552305833, 3.4401755833", \
                        "0.4165841333, 0.4353655333, 0.4783167333, 0.5847803333, 0.8594724333, 1.5796683333, 3.4644393333", \
                        "0.4564520333, 0.4752337333, 0.5181909333, 0.6246975333, 0.9005398333, 1.6187258333, 3.5041718333", \
                        "0.5079051667, 0.5266891667, 0.5696431667, 0.6761581667, 0.9519901667, 1.6708361667, 3.5545601667", \
                        "0.5596680000, 0.5784490000, 0.6214020000, 0.7278980000, 1.0035460000, 1.7230980000, 3.6067500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0327870000, 0.0393856000, 0.0526689000, 0.0855183000, 0.1779515000, 0.4358820000, 1.1277498000", \
                        "0.0327869000, 0.0393821000, 0.0526909000, 0.0856167000, 0.1779268000, 0.4358629000, 1.1277798000", \
                        "0.0327713000, 0.0393861000, 0.0526711000, 0.0856087000, 0.1779542000, 0.4358838000, 1.1277929000", \
                        "0.0327861000, 0.0393804000, 0.0526782000, 0.0855191000, 0.1779556000, 0.4357532000, 1.1277719000", \
                        "0.0327889000, 0.0393855000, 0.0526695000, 0.0856137000, 0.1779482000, 0.4358998000, 1.1277220000", \
                        "0.0327560000, 0.0393740000, 0.0526770000, 0.0855860000, 0.1778060000, 0.4356960000, 1.1276610000", \
                        "0.0327610000, 0.0393770000, 0.0526790000, 0.0855750000, 0.1779560000, 0.4358490000, 1.1272020000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0538727000, 0.0733339000, 0.1253779000, 0.2716487000, 0.6641170000, 1.6953959000, 4.4007380000", \
                        "0.0538474000, 0.0733422000, 0.1253908000, 0.2716608000, 0.6641328000, 1.6954043000, 4.4011960000", \
                        "0.0538607000, 0.0733219000, 0.1253761000, 0.2716867000, 0.6641230000, 1.6951233000, 4.4006730000", \
                        "0.0538592000, 0.0733262000, 0.1253847000, 0.2716446000, 0.6641255000, 1.6953784000, 4.4010810000", \
                        "0.0538692000, 0.0733336000, 0.1253871000, 0.2716605000, 0.6641258000, 1.6953560000, 4.4005880000", \
                        "0.0538740000, 0.0733210000, 0.1253990000, 0.2716830000, 0.6640150000, 1.6952020000, 4.4004360000", \
                        "0.0538640000, 0.0733300000, 0.1253860000, 0.2716490000, 0.6640950000, 1.6954280000, 4.4009540000");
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
