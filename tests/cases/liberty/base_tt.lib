/* Test input of tests 12 and 15 (char/lib_compare.tcl, char/lib_check.tcl): og_sdfso_4 at tt
   characterised on the hand-written schematic, width 8.74 um. Not the library: see lib/. */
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
            value : 0.0303845400;
            when : "!CLK&!D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0164198520;
            when : "!CLK&!D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0304389000;
            when : "!CLK&!D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0164739060;
            when : "!CLK&!D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0329108400;
            when : "!CLK&!D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0189462600;
            when : "!CLK&!D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0331056000;
            when : "!CLK&!D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0190240200;
            when : "!CLK&!D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0305789400;
            when : "!CLK&D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0164971800;
            when : "!CLK&D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0344538000;
            when : "!CLK&D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0203720400;
            when : "!CLK&D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0329652000;
            when : "!CLK&D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0190006200;
            when : "!CLK&D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0369810000;
            when : "!CLK&D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0228990600;
            when : "!CLK&D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0262184400;
            when : "CLK&!D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0125227620;
            when : "CLK&!D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0262731600;
            when : "CLK&!D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0125771580;
            when : "CLK&!D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0287449200;
            when : "CLK&!D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0150495840;
            when : "CLK&!D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0370027800;
            when : "CLK&!D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0231903000;
            when : "CLK&!D&SE&SI&Q";
        }
        leakage_power () {
            value : 0.0344766600;
            when : "CLK&D&!SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0206638200;
            when : "CLK&D&!SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0383522400;
            when : "CLK&D&!SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0245386800;
            when : "CLK&D&!SE&SI&Q";
        }
        leakage_power () {
            value : 0.0287994600;
            when : "CLK&D&SE&!SI&!Q";
        }
        leakage_power () {
            value : 0.0151040520;
            when : "CLK&D&SE&!SI&Q";
        }
        leakage_power () {
            value : 0.0408780000;
            when : "CLK&D&SE&SI&!Q";
        }
        leakage_power () {
            value : 0.0270649800;
            when : "CLK&D&SE&SI&Q";
        }
        area : 47.5456000000;
        cell_footprint : "og_sdfso";
        cell_leakage_power : 0.0257158986;
        dont_touch : false;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SE) | (SE&SI)";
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
        pin ("CLK") {
            capacitance : 0.0010924764;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0010872639;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0100585080, 0.0099196380, 0.0097962120, 0.0097253100, 0.0096733620, 0.0098279730, 0.0104860800");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0067584870, 0.0066988440, 0.0065472570, 0.0064323360, 0.0063075690, 0.0065898000, 0.0073411560");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0010976889;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1708666924, 0.8333333333, 2.5000000000");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1193599399, 0.8333333333, 2.5000000000");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("D") {
            capacitance : 0.0010884164;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0010868994;
            max_transition : 1.5000000000;
            nextstate_type : "data";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0010899333;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1780435659, 0.3757335199, 0.6641549388", \
                        "0.1139086441, 0.3140228813, 0.6163967532", \
                        "0.1066472784, 0.3087686865, 0.6177621457");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0846693159, 0.1856183116, 0.2328746417", \
                        "0.0439895577, 0.1344801564, 0.1701822400", \
                        "0.0895183988, 0.1756789735, 0.2062700307");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0964759333, -0.2775188763, -0.5078183763", \
                        "-0.0512527716, -0.2475515122, -0.5224087131", \
                        "-0.0446399255, -0.2465401566, -0.5344467140");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0472467667, -0.1403712551, -0.1688702551", \
                        "-0.0368683034, -0.1220572619, -0.1485459989", \
                        "-0.0917189511, -0.1750928817, -0.1992299022");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011820, 0.0051275690, 0.0164203500, 0.0525839300, 0.1683929000, 0.5392554000");
                    values("0.0284712930, 0.0265660614, 0.0208066896, 0.0030335670, -0.0543982050, -0.2411058870, -0.8413911270", \
                        "0.0284744160, 0.0265648644, 0.0208152126, 0.0030334500, -0.0544424220, -0.2411679240, -0.8415309240", \
                        "0.0284744430, 0.0265683114, 0.0208064196, 0.0030214170, -0.0544342950, -0.2410935570, -0.8413669170", \
                        "0.0284549040, 0.0265642524, 0.0208020006, 0.0029737980, -0.0544340340, -0.2411834760, -0.8414591760", \
                        "0.0285544710, 0.0266486994, 0.0208961676, 0.0031075650, -0.0542741670, -0.2410534890, -0.8414915490", \
                        "0.0285082200, 0.0265977684, 0.0208432566, 0.0030546540, -0.0544086180, -0.2410970400, -0.8414523000", \
                        "0.0285620040, 0.0266506524, 0.0208923606, 0.0030780180, -0.0543344940, -0.2411413560, -0.8411513760");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011820, 0.0051275690, 0.0164203500, 0.0525839300, 0.1683929000, 0.5392554000");
                    values("0.0290370330, 0.0308547414, 0.0367446096, 0.0555894270, 0.1151653950, 0.3038428530, 0.9055904130", \
                        "0.0290435760, 0.0308731644, 0.0367520526, 0.0555693300, 0.1150918380, 0.3038304960, 0.9050614560", \
                        "0.0290189430, 0.0308425914, 0.0367248996, 0.0555133770, 0.1150562250, 0.3038380830, 0.9050060430", \
                        "0.0289099440, 0.0307398924, 0.0366144606, 0.0554059980, 0.1148489460, 0.3038126040, 0.9050651640", \
                        "0.0288815310, 0.0307069794, 0.0365907276, 0.0553774050, 0.1149737130, 0.3038635710, 0.9052457310", \
                        "0.0286626600, 0.0304933284, 0.0363713166, 0.0551516940, 0.1147202820, 0.3034625400, 0.9050715000", \
                        "0.0284991840, 0.0303206724, 0.0362008206, 0.0549898380, 0.1145791260, 0.3033555840, 0.9048673440");
                }
            }
            max_capacitance : 0.5392550000;
            max_transition : 1.5131903000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011800, 0.0051275700, 0.0164203000, 0.0525839000, 0.1683930000, 0.5392550000");
                    values("0.2697726667, 0.2756020667, 0.2896578667, 0.3178694667, 0.3689468667, 0.4778786667, 0.7795061667", \
                        "0.2744801667, 0.2803077667, 0.2943990667, 0.3226178667, 0.3736142667, 0.4821464667, 0.7837197667", \
                        "0.2850892833, 0.2909254833, 0.3050259833, 0.3332687833, 0.3840734833, 0.4928600833, 0.7944667833", \
                        "0.3039471333, 0.3097922333, 0.3238970333, 0.3521638333, 0.4033932333, 0.5119020333, 0.8136156333", \
                        "0.3285983333, 0.3344378333, 0.3485434333, 0.3768231333, 0.4279847333, 0.5372072333, 0.8378618333", \
                        "0.3544937667, 0.3603325667, 0.3744405667, 0.4027024667, 0.4538471667, 0.5628101667, 0.8645001667", \
                        "0.3621490000, 0.3679840000, 0.3820830000, 0.4103450000, 0.4614880000, 0.5702930000, 0.8706910000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011800, 0.0051275700, 0.0164203000, 0.0525839000, 0.1683930000, 0.5392550000");
                    values("0.2341022667, 0.2395487667, 0.2527483667, 0.2829194667, 0.3584149667, 0.5862102667, 1.3118376667", \
                        "0.2387671667, 0.2442068667, 0.2574167667, 0.2873567667, 0.3627310667, 0.5906176667, 1.3162941667", \
                        "0.2487960833, 0.2542473833, 0.2674621833, 0.2975527833, 0.3727687833, 0.6005499833, 1.3261385833", \
                        "0.2677746333, 0.2732304333, 0.2864554333, 0.3165869333, 0.3913917333, 0.6197145333, 1.3455453333", \
                        "0.2938864333, 0.2993379333, 0.3125756333, 0.3426897333, 0.4182503333, 0.6455024333, 1.3706438333", \
                        "0.3225697667, 0.3280159667, 0.3412480667, 0.3713682667, 0.4468241667, 0.6748601667, 1.3999901667", \
                        "0.3362150000, 0.3416670000, 0.3549020000, 0.3850220000, 0.4605100000, 0.6885570000, 1.4122830000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011800, 0.0051275700, 0.0164203000, 0.0525839000, 0.1683930000, 0.5392550000");
                    values("0.0298119000, 0.0333264000, 0.0417197000, 0.0572028000, 0.0928116000, 0.2031167000, 0.5828197000", \
                        "0.0297950000, 0.0333504000, 0.0417157000, 0.0572077000, 0.0928066000, 0.2032920000, 0.5827965000", \
                        "0.0297980000, 0.0333311000, 0.0417207000, 0.0571658000, 0.0927866000, 0.2031149000, 0.5829727000", \
                        "0.0298139000, 0.0333490000, 0.0417067000, 0.0572162000, 0.0927145000, 0.2031332000, 0.5830301000", \
                        "0.0298137000, 0.0333439000, 0.0417136000, 0.0572172000, 0.0927178000, 0.2033095000, 0.5828126000", \
                        "0.0298133000, 0.0333367000, 0.0417020000, 0.0571624000, 0.0928101000, 0.2033720000, 0.5829360000", \
                        "0.0297890000, 0.0333430000, 0.0417220000, 0.0571660000, 0.0927170000, 0.2031370000, 0.5828980000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016011800, 0.0051275700, 0.0164203000, 0.0525839000, 0.1683930000, 0.5392550000");
                    values("0.0223650000, 0.0260585000, 0.0361900000, 0.0648949000, 0.1588478000, 0.4791637000, 1.5114621000", \
                        "0.0223685000, 0.0259723000, 0.0362479000, 0.0648758000, 0.1588935000, 0.4792305000, 1.5115152000", \
                        "0.0223740000, 0.0259938000, 0.0361655000, 0.0649374000, 0.1589272000, 0.4788806000, 1.5131903000", \
                        "0.0223095000, 0.0260985000, 0.0362412000, 0.0649452000, 0.1589754000, 0.4791705000, 1.5125004000", \
                        "0.0223685000, 0.0260014000, 0.0362215000, 0.0647870000, 0.1590077000, 0.4794369000, 1.5128848000", \
                        "0.0223774000, 0.0259867000, 0.0362438000, 0.0647893000, 0.1590112000, 0.4789320000, 1.5129400000", \
                        "0.0223810000, 0.0261310000, 0.0361910000, 0.0648850000, 0.1589860000, 0.4793480000, 1.5131000000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
        pin ("SE") {
            capacitance : 0.0023696011;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0023575022;
            max_transition : 1.5000000000;
            nextstate_type : "scan_enable";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023817000;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2036043950, 0.3827820324, 0.6571017310", \
                        "0.1371923523, 0.3167611784, 0.5972701684", \
                        "0.1276493327, 0.3096789874, 0.5923778993");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2184832950, 0.2611731331, 0.2422620948", \
                        "0.1516879954, 0.1945520525, 0.1761557551", \
                        "0.1426506369, 0.1859748491, 0.2172489306");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0813259975, -0.2229280834, -0.3825015039", \
                        "-0.0708101173, -0.2124832598, -0.3719560971", \
                        "-0.0720991155, -0.2541212124, -0.4263809702");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0497341605, -0.1353395839, -0.1696514008", \
                        "-0.0391163431, -0.1231080567, -0.1195127312", \
                        "-0.0870101304, -0.1300047863, -0.1114031443");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("SI") {
            capacitance : 0.0010884453;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0010868683;
            max_transition : 1.5000000000;
            nextstate_type : "scan_in";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0010900222;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1780435659, 0.3757335199, 0.6641549388", \
                        "0.1139086441, 0.3140228813, 0.6163967532", \
                        "0.1066472784, 0.3087686865, 0.6177621457");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0846693159, 0.1856183116, 0.2328746417", \
                        "0.0439895577, 0.1344801564, 0.1701822400", \
                        "0.0895183988, 0.1756789735, 0.2062700307");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0964759333, -0.2775188763, -0.5078183763", \
                        "-0.0512527716, -0.2475515122, -0.5224087131", \
                        "-0.0446399255, -0.2465401566, -0.5344467140");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0473666221, -0.1404911105, -0.1689901105", \
                        "-0.0368287444, -0.1220177030, -0.1485064400", \
                        "-0.0916793922, -0.1751596449, -0.1992105631");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("SO") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621240600, 0.1629738000");
                    values("0.0000000000, -0.0013291416, -0.0047185362, -0.0135264762, -0.0369770220, -0.0990698220, -0.2622936600", \
                        "0.0000000000, -0.0013431816, -0.0047300562, -0.0135860562, -0.0371861820, -0.0991483020, -0.2624585400", \
                        "0.0000000000, -0.0013449816, -0.0047217762, -0.0135687762, -0.0371987820, -0.0990647820, -0.2623651200", \
                        "0.0000000000, -0.0013403016, -0.0047228562, -0.0135847962, -0.0371188620, -0.0992071620, -0.2630613600", \
                        "0.0000000000, -0.0013433616, -0.0047224962, -0.0135752562, -0.0371352420, -0.0990912420, -0.2626507800", \
                        "0.0000000000, -0.0013467816, -0.0047458962, -0.0136017162, -0.0371051820, -0.0991250820, -0.2623096800", \
                        "0.0000000000, -0.0013381416, -0.0047253762, -0.0135738162, -0.0372193020, -0.0991645020, -0.2624547600");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621240600, 0.1629738000");
                    values("0.0000000000, 0.0013589784, 0.0049150638, 0.0141242238, 0.0381596580, 0.1007332380, 0.2636190000", \
                        "0.0000000000, 0.0013578984, 0.0049125438, 0.0140716638, 0.0381267180, 0.1007071380, 0.2638431000", \
                        "0.0000000000, 0.0013490784, 0.0048931038, 0.0141490638, 0.0381943980, 0.1007807580, 0.2642587200", \
                        "0.0000000000, 0.0013519584, 0.0049136238, 0.0141636438, 0.0382435380, 0.1008066780, 0.2641208400", \
                        "0.0000000000, 0.0013485384, 0.0048871638, 0.0141744438, 0.0381087180, 0.1006412580, 0.2640076200", \
                        "0.0000000000, 0.0013528584, 0.0048905838, 0.0142196238, 0.0382622580, 0.1009324980, 0.2644644600", \
                        "0.0000000000, 0.0013523184, 0.0049039038, 0.0141175638, 0.0382194180, 0.1009098180, 0.2644795800");
                }
            }
            max_capacitance : 0.1629740000;
            max_transition : 1.8243144000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.2803869667, 0.2973716667, 0.3237906667, 0.3624075667, 0.4276735667, 0.5608370667, 0.8862552667", \
                        "0.2850892667, 0.3020702667, 0.3285062667, 0.3670946667, 0.4322063667, 0.5650339667, 0.8904373667", \
                        "0.2957004833, 0.3126832833, 0.3391395833, 0.3777449833, 0.4428817833, 0.5758663833, 0.9011042833", \
                        "0.3145610333, 0.3315286333, 0.3579933333, 0.3966548333, 0.4621505333, 0.5947189333, 0.9202423333", \
                        "0.3392121333, 0.3561825333, 0.3826472333, 0.4213062333, 0.4866395333, 0.6194771333, 0.9445248333", \
                        "0.3651072667, 0.3820738667, 0.4085412667, 0.4471791667, 0.5125311667, 0.6461561667, 0.9709291667", \
                        "0.3727580000, 0.3897280000, 0.4161910000, 0.4548390000, 0.5200740000, 0.6532550000, 0.9769630000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.2424677667, 0.2563616667, 0.2821805667, 0.3318398667, 0.4486575667, 0.7498392667, 1.5386886667", \
                        "0.2471290667, 0.2610316667, 0.2868481667, 0.3360183667, 0.4530557667, 0.7543829667, 1.5430851667", \
                        "0.2571573833, 0.2710786833, 0.2969049833, 0.3465392833, 0.4629096833, 0.7642444833, 1.5523865833", \
                        "0.2761431333, 0.2900482333, 0.3159128333, 0.3656266333, 0.4826908333, 0.7837850333, 1.5725943333", \
                        "0.3022531333, 0.3161682333, 0.3420204333, 0.3917459333, 0.5081907333, 0.8084138333, 1.5971068333", \
                        "0.3309337667, 0.3448505667, 0.3707013667, 0.4204071667, 0.5375361667, 0.8382671667, 1.6264721667", \
                        "0.3445840000, 0.3585030000, 0.3843630000, 0.4340740000, 0.5507750000, 0.8519550000, 1.6390450000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0379204000, 0.0467085000, 0.0564731000, 0.0759485000, 0.1299973000, 0.2785779000, 0.6955396000", \
                        "0.0379314000, 0.0467154000, 0.0564783000, 0.0760057000, 0.1299868000, 0.2785111000, 0.6955741000", \
                        "0.0379343000, 0.0467161000, 0.0564824000, 0.0759580000, 0.1299558000, 0.2785667000, 0.6948071000", \
                        "0.0379253000, 0.0467155000, 0.0564817000, 0.0760076000, 0.1300206000, 0.2785749000, 0.6954989000", \
                        "0.0379275000, 0.0467109000, 0.0564914000, 0.0759830000, 0.1300078000, 0.2782439000, 0.6956146000", \
                        "0.0379221000, 0.0467063000, 0.0564912000, 0.0759978000, 0.1300220000, 0.2785210000, 0.6952510000", \
                        "0.0379320000, 0.0467070000, 0.0564790000, 0.0759930000, 0.1299630000, 0.2785580000, 0.6945150000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0289040000, 0.0394516000, 0.0603428000, 0.1144836000, 0.2722214000, 0.6994124000, 1.8243144000", \
                        "0.0289525000, 0.0394917000, 0.0603406000, 0.1146367000, 0.2722873000, 0.6990767000, 1.8243031000", \
                        "0.0289350000, 0.0395041000, 0.0603314000, 0.1144901000, 0.2721532000, 0.6998380000, 1.8231650000", \
                        "0.0289525000, 0.0394989000, 0.0603248000, 0.1146300000, 0.2722628000, 0.6997368000, 1.8242979000", \
                        "0.0289131000, 0.0395083000, 0.0603147000, 0.1145180000, 0.2722716000, 0.6994919000, 1.8239810000", \
                        "0.0289567000, 0.0394686000, 0.0603293000, 0.1146708000, 0.2720123000, 0.6999310000, 1.8225940000", \
                        "0.0289910000, 0.0395390000, 0.0603540000, 0.1146420000, 0.2722910000, 0.6991480000, 1.8226640000");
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
            pin ("Q") {
                direction : "output";
                function : "IQ";
            }
            pin ("SE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
            pin ("SI") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("SO") {
                direction : "output";
                function : "IQ";
                signal_type : "test_scan_out";
            }
        }
    }
}
