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
            value : 0.0507649600;
            when : "!CLK&!D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0572552000;
            when : "!CLK&!D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0507811200;
            when : "!CLK&!D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0572708800;
            when : "!CLK&!D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0462160000;
            when : "!CLK&!D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0527092800;
            when : "!CLK&!D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0505857600;
            when : "!CLK&!D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0555544000;
            when : "!CLK&!D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0521795200;
            when : "!CLK&D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0571518400;
            when : "!CLK&D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0519686400;
            when : "!CLK&D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0569358400;
            when : "!CLK&D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0496620800;
            when : "!CLK&D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0561531200;
            when : "!CLK&D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0497382400;
            when : "!CLK&D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0547081600;
            when : "!CLK&D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0506870400;
            when : "CLK&!D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0594614400;
            when : "CLK&!D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0507032000;
            when : "CLK&!D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0594750400;
            when : "CLK&!D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0461532800;
            when : "CLK&!D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0549313600;
            when : "CLK&!D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0482668800;
            when : "CLK&!D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0555307200;
            when : "CLK&!D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0498644800;
            when : "CLK&D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0571235200;
            when : "CLK&D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0496574400;
            when : "CLK&D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0569156800;
            when : "CLK&D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0495937600;
            when : "CLK&D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0583689600;
            when : "CLK&D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0474248000;
            when : "CLK&D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0546864000;
            when : "CLK&D&SE&SI&Q";
        }
        area : 32.5312000000;
        cell_footprint : "og_sdfso";
        cell_leakage_power : 0.0530774700;
        dont_touch : false;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SE) | (SE&SI)";
        }
        pin ("CLK") {
            capacitance : 0.0018280256;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0018260138;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0143411600, 0.0142795840, 0.0141698960, 0.0140400000, 0.0139216880, 0.0140916400, 0.0151533600");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0105896480, 0.0105442960, 0.0104375200, 0.0101886000, 0.0099410800, 0.0102607440, 0.0113861360");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018300375;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.4087938756, 4.1666666667, 8.3333333333");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.3481494338, 4.1666666667, 8.3333333333");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("D") {
            capacitance : 0.0022207841;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0022226306;
            max_transition : 1.5000000000;
            nextstate_type : "data";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0022189375;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.3949267412, 1.3089406193, 1.9049388554", \
                        "-0.0808009982, 0.8181004538, 1.4143489509", \
                        "-0.2460953545, 0.6428330027, 1.2408323915");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.2703453667, 0.8247274567, 1.0716013897", \
                        "0.0035135884, 0.5088149422, 0.7187232248", \
                        "-0.0412080208, 0.4580537059, 0.6600347994");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.1819298047, -0.9425155493, -1.3578376606", \
                        "0.1944529901, -0.6671615432, -1.2106535954", \
                        "0.3393321884, -0.5204513449, -1.0842070025");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.1536052172, -0.6360854269, -0.7907239631", \
                        "0.0456354675, -0.4420723055, -0.6300959995", \
                        "0.0788848014, -0.4070926492, -0.5954096492");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("SE") {
            capacitance : 0.0044278769;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0044221912;
            max_transition : 1.5000000000;
            nextstate_type : "scan_enable";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0044335625;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.4232158245, 1.2573551648, 1.8180681521", \
                        "0.0981905827, 0.7717633316, 1.3291564969", \
                        "0.0526037841, 0.7096996526, 1.1563515748");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.6156267770, 1.1038640592, 1.5029712293", \
                        "0.1341519924, 0.7880059970, 1.1555146526", \
                        "0.0556563870, 0.7384223804, 1.0985377875");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.2073793592, -0.9050190581, -1.2744295286", \
                        "0.1690034356, -0.6280722812, -1.0758218530", \
                        "0.3102548442, -0.4902923278, -1.0111191091");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.2317537683, -0.6027411346, -0.6428958013", \
                        "0.0086539551, -0.2730816027, -0.3148688350", \
                        "0.1433664868, -0.1304279890, -0.1777240386");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("SI") {
            capacitance : 0.0017931497;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0017806494;
            max_transition : 1.5000000000;
            nextstate_type : "scan_in";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018056500;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.6212584271, 1.5167441916, 2.1638074328", \
                        "0.1416252304, 1.0354000383, 1.6804449800", \
                        "-0.0236691259, 0.8680622173, 1.5145363486");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.3962445067, 1.0771224784, 1.4899797066", \
                        "0.1200274893, 0.7832083708, 1.1681191520", \
                        "0.0784971293, 0.7400507567, 1.1197312703");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.2914035278, -1.0519892724, -1.5606447171", \
                        "0.0067561814, -0.8548583519, -1.4661656191", \
                        "0.1414687131, -0.7304630191, -1.3523112712");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.2543229111, -0.8961613452, -1.2483450285", \
                        "-0.0667068546, -0.7189534749, -1.0900865819", \
                        "-0.0361793265, -0.6911897685, -1.0624991175");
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
                    values("0.0371157920, 0.0355501536, 0.0298610912, 0.0084658400, -0.0716647840, -0.3658139680, -1.4360634080", \
                        "0.0371126640, 0.0355598256, 0.0298528432, 0.0084636720, -0.0716911120, -0.3658188560, -1.4360863760", \
                        "0.0371064800, 0.0355554016, 0.0298399392, 0.0084586080, -0.0717270560, -0.3658365600, -1.4360624800", \
                        "0.0371600400, 0.0356041616, 0.0299046992, 0.0085211280, -0.0716941360, -0.3658006000, -1.4359041200", \
                        "0.0373414800, 0.0357876816, 0.0300902992, 0.0087024080, -0.0714141360, -0.3655930800, -1.4357247600", \
                        "0.0373323760, 0.0357715376, 0.0300736752, 0.0086813040, -0.0714637200, -0.3657687440, -1.4357823440", \
                        "0.0374943440, 0.0359403856, 0.0302217232, 0.0088453520, -0.0713607920, -0.3654954160, -1.4356944560");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2("0.0005000000, 0.0018175340, 0.0066068610, 0.0240163900, 0.0873012300, 0.3173460000, 1.1535740000");
                    values("0.0392015520, 0.0409989536, 0.0474124512, 0.0703204000, 0.1522440160, 0.4472202720, 1.5173527520", \
                        "0.0392142640, 0.0409967856, 0.0473971632, 0.0703151920, 0.1521581680, 0.4472816240, 1.5173661040", \
                        "0.0392072800, 0.0409883616, 0.0474117792, 0.0703066080, 0.1522377440, 0.4473068000, 1.5173768800", \
                        "0.0391829200, 0.0409702416, 0.0473818192, 0.0702820880, 0.1521922640, 0.4473205200, 1.5174498000", \
                        "0.0391802000, 0.0409560016, 0.0473706192, 0.0702921680, 0.1522701840, 0.4472880400, 1.5175373200", \
                        "0.0388928560, 0.0406764976, 0.0470896752, 0.0699678640, 0.1519633200, 0.4469123760, 1.5175376560", \
                        "0.0386689040, 0.0404442256, 0.0468572432, 0.0697527120, 0.1516203280, 0.4466509840, 1.5171162640");
                }
            }
            max_capacitance : 1.1535700000;
            max_transition : 4.9776520000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0018175300, 0.0066068600, 0.0240164000, 0.0873012000, 0.3173460000, 1.1535700000");
                    values("0.5127736667, 0.5180485667, 0.5332747667, 0.5710283667, 0.6647046667, 0.9538158667, 1.9903946667", \
                        "0.5206417500, 0.5258880500, 0.5411260500, 0.5786163500, 0.6723317500, 0.9616477500, 1.9979697500", \
                        "0.5426160500, 0.5478850500, 0.5631360500, 0.6008182500, 0.6943767500, 0.9831462500, 2.0197862500", \
                        "0.6039597333, 0.6092240333, 0.6244714333, 0.6622370333, 0.7559539333, 1.0435998333, 2.0826788333", \
                        "0.7304155000, 0.7356785000, 0.7509645000, 0.7887165000, 0.8826015000, 1.1709865000, 2.2061575000", \
                        "0.9393510000, 0.9446360000, 0.9599160000, 0.9976600000, 1.0915820000, 1.3817820000, 2.4150870000", \
                        "1.2333313333, 1.2385833333, 1.2538753333, 1.2916163333, 1.3854053333, 1.6748463333, 2.7081283333");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0018175300, 0.0066068600, 0.0240164000, 0.0873012000, 0.3173460000, 1.1535700000");
                    values("0.5342593667, 0.5408899667, 0.5612652667, 0.6211685667, 0.8170542667, 1.5157826667, 4.0503566667", \
                        "0.5421834500, 0.5488099500, 0.5690788500, 0.6284700500, 0.8249551500, 1.5232417500, 4.0580237500", \
                        "0.5640031500, 0.5706507500, 0.5909846500, 0.6506558500, 0.8461162500, 1.5449882500, 4.0780702500", \
                        "0.6244711333, 0.6311214333, 0.6514861333, 0.7112833333, 0.9058918333, 1.6054978333, 4.1397298333", \
                        "0.7516035000, 0.7582545000, 0.7786315000, 0.8384875000, 1.0352385000, 1.7299995000, 4.2656305000", \
                        "0.9640810000, 0.9707340000, 0.9911110000, 1.0509610000, 1.2474630000, 1.9440970000, 4.4724240000", \
                        "1.2764213333, 1.2830853333, 1.3034783333, 1.3633463333, 1.5597313333, 2.2568763333, 4.7865663333");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0018175300, 0.0066068600, 0.0240164000, 0.0873012000, 0.3173460000, 1.1535700000");
                    values("0.0322185000, 0.0353958000, 0.0453456000, 0.0755313000, 0.1751157000, 0.5569310000, 1.9810990000", \
                        "0.0322711000, 0.0354401000, 0.0453704000, 0.0755401000, 0.1754462000, 0.5570598000, 1.9816370000", \
                        "0.0322631000, 0.0354674000, 0.0453892000, 0.0754521000, 0.1751561000, 0.5568514000, 1.9805730000", \
                        "0.0322426000, 0.0354099000, 0.0453735000, 0.0753881000, 0.1751651000, 0.5570540000, 1.9791000000", \
                        "0.0322680000, 0.0353810000, 0.0453740000, 0.0754800000, 0.1752550000, 0.5556390000, 1.9815150000", \
                        "0.0321970000, 0.0354490000, 0.0453760000, 0.0754980000, 0.1752820000, 0.5570470000, 1.9823190000", \
                        "0.0322330000, 0.0354000000, 0.0453740000, 0.0754180000, 0.1754450000, 0.5567620000, 1.9798670000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0018175300, 0.0066068600, 0.0240164000, 0.0873012000, 0.3173460000, 1.1535700000");
                    values("0.0384207000, 0.0437018000, 0.0628805000, 0.1332615000, 0.4000829000, 1.3845949000, 4.9707200000", \
                        "0.0383587000, 0.0437884000, 0.0629190000, 0.1331999000, 0.3996517000, 1.3863893000, 4.9724810000", \
                        "0.0384081000, 0.0436678000, 0.0628793000, 0.1332263000, 0.3999868000, 1.3844580000, 4.9776520000", \
                        "0.0383837000, 0.0438031000, 0.0628407000, 0.1333168000, 0.3996721000, 1.3848110000, 4.9733860000", \
                        "0.0384250000, 0.0438020000, 0.0628540000, 0.1333170000, 0.3996020000, 1.3843000000, 4.9730890000", \
                        "0.0384220000, 0.0438500000, 0.0628170000, 0.1332020000, 0.3999620000, 1.3845990000, 4.9773210000", \
                        "0.0385360000, 0.0437580000, 0.0629650000, 0.1332660000, 0.3998370000, 1.3852190000, 4.9770190000");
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
                    values("0.0000000000, -0.0011944128, -0.0048583104, -0.0158648640, -0.0491663360, -0.1476291200, -0.4412174400", \
                        "0.0000000000, -0.0011979328, -0.0048634304, -0.0159464640, -0.0491773760, -0.1475908800, -0.4412657600", \
                        "0.0000000000, -0.0011942528, -0.0048560704, -0.0159090240, -0.0491845760, -0.1475928000, -0.4413035200", \
                        "0.0000000000, -0.0011908928, -0.0048519104, -0.0159474240, -0.0492856960, -0.1476704000, -0.4411928000", \
                        "0.0000000000, -0.0011942528, -0.0048504704, -0.0159338240, -0.0490901760, -0.1475880000, -0.4412017600", \
                        "0.0000000000, -0.0012008128, -0.0048584704, -0.0159592640, -0.0490706560, -0.1478260800, -0.4412241600", \
                        "0.0000000000, -0.0011960128, -0.0048599104, -0.0159453440, -0.0491778560, -0.1477398400, -0.4412657600");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2("0.0005000000, 0.0014867630, 0.0044209300, 0.0131457500, 0.0390892400, 0.1162329000, 0.3456215000");
                    values("0.0000000000, 0.0013217472, 0.0051784896, 0.0161055360, 0.0446176640, 0.1221969600, 0.3489710400", \
                        "0.0000000000, 0.0013095872, 0.0051247296, 0.0160392960, 0.0449327040, 0.1229032000, 0.3491108800", \
                        "0.0000000000, 0.0013113472, 0.0051736896, 0.0161770560, 0.0457192640, 0.1241033600, 0.3512646400", \
                        "0.0000000000, 0.0013111872, 0.0051730496, 0.0162736960, 0.0471168640, 0.1275574400, 0.3549683200", \
                        "0.0000000000, 0.0013083072, 0.0051432896, 0.0164759360, 0.0490827840, 0.1347500800, 0.3666073600", \
                        "0.0000000000, 0.0013129472, 0.0051724096, 0.0164943360, 0.0497813440, 0.1442873600, 0.3903302400", \
                        "0.0000000000, 0.0013083072, 0.0051405696, 0.0165117760, 0.0499141440, 0.1483523200, 0.4232128000");
                }
            }
            max_capacitance : 0.3456220000;
            max_transition : 14.3495110000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014867600, 0.0044209300, 0.0131458000, 0.0390892000, 0.1162330000, 0.3456220000");
                    values("0.5406649667, 0.5602371667, 0.5995847667, 0.6856517667, 0.9112356667, 1.5719616667, 3.5374546667", \
                        "0.5485401500, 0.5681426500, 0.6073911500, 0.6928673500, 0.9189670500, 1.5797817500, 3.5452447500", \
                        "0.5705208500, 0.5901195500, 0.6294206500, 0.7153144500, 0.9400392500, 1.6012452500, 3.5667492500", \
                        "0.6318442333, 0.6514358333, 0.6907732333, 0.7768006333, 1.0017608333, 1.6628958333, 3.6295178333", \
                        "0.7583165000, 0.7778995000, 0.8172555000, 0.9033385000, 1.1295715000, 1.7873595000, 3.7537185000", \
                        "0.9672710000, 0.9868410000, 1.0261870000, 1.1122790000, 1.3385750000, 1.9988580000, 3.9618390000", \
                        "1.2612203333, 1.2808143333, 1.3201513333, 1.4062083333, 1.6321683333, 2.2916973333, 4.2541123333");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014867600, 0.0044209300, 0.0131458000, 0.0390892000, 0.1162330000, 0.3456220000");
                    values("0.5914166667, 0.6256871667, 0.7164482667, 0.9772446667, 1.7449756667, 4.0230176667, 10.7938866667", \
                        "0.5993337500, 0.6335883500, 0.7241452500, 0.9848157500, 1.7528407500, 4.0308287500, 10.8017327500", \
                        "0.6211621500, 0.6554376500, 0.7461271500, 1.0066542500, 1.7740532500, 4.0521982500, 10.8230282500", \
                        "0.6816321333, 0.7159140333, 0.8066748333, 1.0671918333, 1.8328898333, 4.1128498333, 10.8839308333", \
                        "0.8087615000, 0.8430515000, 0.9338225000, 1.1946435000, 1.9613425000, 4.2358355000, 11.0095925000", \
                        "1.0212550000, 1.0555440000, 1.1463080000, 1.4071000000, 2.1756490000, 4.4476480000, 11.2180350000", \
                        "1.3336473333, 1.3679413333, 1.4587033333, 1.7194553333, 2.4877823333, 4.7633543333, 11.5317333333");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014867600, 0.0044209300, 0.0131458000, 0.0390892000, 0.1162330000, 0.3456220000");
                    values("0.0487370000, 0.0604285000, 0.0890297000, 0.1785488000, 0.4660731000, 1.3514971000, 3.9886370000", \
                        "0.0487549000, 0.0604646000, 0.0891413000, 0.1784923000, 0.4657457000, 1.3514920000, 3.9885270000", \
                        "0.0487485000, 0.0604778000, 0.0890322000, 0.1785222000, 0.4660531000, 1.3514990000, 3.9898590000", \
                        "0.0487533000, 0.0604512000, 0.0890452000, 0.1785401000, 0.4660684000, 1.3515190000, 3.9900890000", \
                        "0.0487550000, 0.0604080000, 0.0891140000, 0.1785480000, 0.4660500000, 1.3514390000, 3.9895250000", \
                        "0.0487640000, 0.0604290000, 0.0890520000, 0.1785520000, 0.4659670000, 1.3501820000, 3.9892280000", \
                        "0.0487480000, 0.0604860000, 0.0890360000, 0.1785440000, 0.4660910000, 1.3514350000, 3.9899770000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014867600, 0.0044209300, 0.0131458000, 0.0390892000, 0.1162330000, 0.3456220000");
                    values("0.0827509000, 0.1187656000, 0.2325467000, 0.5905746000, 1.6636900000, 4.8562990000, 14.3465040000", \
                        "0.0827788000, 0.1187582000, 0.2325640000, 0.5905937000, 1.6637210000, 4.8563650000, 14.3479350000", \
                        "0.0827386000, 0.1187472000, 0.2325210000, 0.5905367000, 1.6636190000, 4.8563230000, 14.3472690000", \
                        "0.0827289000, 0.1187540000, 0.2325585000, 0.5905700000, 1.6637370000, 4.8562620000, 14.3469020000", \
                        "0.0827590000, 0.1187280000, 0.2325100000, 0.5905930000, 1.6634260000, 4.8558330000, 14.3482440000", \
                        "0.0827740000, 0.1187670000, 0.2325240000, 0.5905930000, 1.6636830000, 4.8562210000, 14.3495110000", \
                        "0.0828370000, 0.1187740000, 0.2325830000, 0.5904440000, 1.6637460000, 4.8555450000, 14.3492650000");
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
