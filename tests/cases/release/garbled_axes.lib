/* The good case with recovery against A indexed by total_output_net_capacitance */
library ("gals12t__tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    lu_table_template ("constraint_3_3_1") {
        variable_1 : related_pin_transition;
        variable_2 : related_out_total_output_net_capacitance;
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("vio_3_3_3_1") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        variable_3 : related_out_total_output_net_capacitance;
        index_1("1, 2, 3");
        index_2("1, 2, 3");
        index_3("1, 2, 3");
    }
    lu_table_template ("load_first") {
        variable_1 : related_out_total_output_net_capacitance;
        variable_2 : related_pin_transition;
        variable_3 : constrained_pin_transition;
        index_1("1, 2, 3");
        index_2("1, 2, 3");
        index_3("1, 2, 3");
    }
    lu_table_template ("vio_output_load") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        variable_3 : total_output_net_capacitance;
        index_1("1, 2, 3");
        index_2("1, 2, 3");
        index_3("1, 2, 3");
    }
    cell ("gals12t__rendezvous_1") {
        pin ("A") {
            direction : input;
        }
        pin ("B") {
            direction : input;
        }
        pin ("CLR") {
            direction : input;
            timing () {
                related_pin : "CLR";
                related_output_pin : "Z";
                timing_type : min_pulse_width;
                rise_constraint ("constraint_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.0005, 0.0135, 0.1725");
                    values("0.1555, 0.1945, 0.6715", \
                        "0.3515, 0.3905, 0.8675", \
                        "0.7515, 0.7905, 1.2675");
                }
            }
            timing () {
                related_pin : "A";
                related_output_pin : "Z";
                timing_type : recovery_falling;
                fall_constraint ("vio_output_load") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    index_3("0.0005, 0.0135, 0.1725");
                    values("0.0215, 0.0345, 0.1935", \
                        "-0.0765, -0.0635, 0.0955", \
                        "-0.2765, -0.2635, -0.1045", \
                        "0.1685, 0.1815, 0.3405", \
                        "0.0705, 0.0835, 0.2425", \
                        "-0.1295, -0.1165, 0.0425", \
                        "0.4685, 0.4815, 0.6405", \
                        "0.3705, 0.3835, 0.5425", \
                        "0.1705, 0.1835, 0.3425");
                }
            }
            timing () {
                related_pin : "A";
                related_output_pin : "Z";
                timing_type : removal_falling;
                fall_constraint ("vio_3_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    index_3("0.0005, 0.0135, 0.1725");
                    values("-0.02075, -0.01425, 0.06525", \
                        "0.07725, 0.08375, 0.16325", \
                        "0.27725, 0.28375, 0.36325", \
                        "-0.16775, -0.16125, -0.08175", \
                        "-0.06975, -0.06325, 0.01625", \
                        "0.13025, 0.13675, 0.21625", \
                        "-0.46775, -0.46125, -0.38175", \
                        "-0.36975, -0.36325, -0.28375", \
                        "-0.16975, -0.16325, -0.08375");
                }
            }
            timing () {
                related_pin : "B";
                related_output_pin : "Z";
                timing_type : recovery_falling;
                fall_constraint ("vio_3_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    index_3("0.0005, 0.0135, 0.1725");
                    values("0.0051, 0.0077, 0.0395", \
                        "0.0541, 0.0567, 0.0885", \
                        "0.1541, 0.1567, 0.1885", \
                        "0.0541, 0.0567, 0.0885", \
                        "0.1031, 0.1057, 0.1375", \
                        "0.2031, 0.2057, 0.2375", \
                        "0.1541, 0.1567, 0.1885", \
                        "0.2031, 0.2057, 0.2375", \
                        "0.3031, 0.3057, 0.3375");
                }
            }
            timing () {
                related_pin : "B";
                related_output_pin : "Z";
                timing_type : removal_falling;
                fall_constraint ("load_first") {
                    index_1("0.0005, 0.0135, 0.1725");
                    index_2("0.01, 0.5, 1.5");
                    index_3("0.01, 0.5, 1.5");
                    values("-0.00245, 0.02205, 0.07205", \
                        "-0.05145, -0.02695, 0.02305", \
                        "-0.15145, -0.12695, -0.07695", \
                        "-0.00115, 0.02335, 0.07335", \
                        "-0.05015, -0.02565, 0.02435", \
                        "-0.15015, -0.12565, -0.07565", \
                        "0.01475, 0.03925, 0.08925", \
                        "-0.03425, -0.00975, 0.04025", \
                        "-0.13425, -0.10975, -0.05975");
                }
            }
        }
        pin ("Z") {
            direction : output;
            function : "IQ";
        }
    }
}
