/* Test input of char/liberty.tcl (test 16): tables whose values are known functions. */
library ("interp_case") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("t2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("c") {
        area : 2.5;
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                /* plane: 1 + 2 x + 30 y */
                cell_rise ("t2") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("1.05, 1.32, 4.02", \
                           "1.23, 1.50, 4.20", \
                           "3.03, 3.30, 6.00");
                }
                /* x times y: bilinear is exact inside each cell, kinks at the grid */
                cell_fall ("t2") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.00001, 0.0001, 0.001", \
                           "0.0001, 0.001, 0.01", \
                           "0.001, 0.01, 0.1");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "three_state_enable";
                cell_rise ("t2") { index_1("1, 2"); index_2("1, 2"); values("7, 7", "7, 7"); }
            }
        }
    }
}
