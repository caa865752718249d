/* ============================================================================
   flop.lib: a T flip-flop's Liberty tables for the specify tests
   ============================================================================ */

library ("specify_flop") {
    /* Every table holds its expected delay at the fourth slew and 0.0135 pF. */
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_5x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5");
        index_2("1, 2, 3");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : related_pin_transition;
        index_1("1, 2, 3");
    }

    /* toggle with an active-high clear; constraint groups carry no path */
    cell ("case_tff") {
        ff ("IQ","IQ_N") {
            clear : "CLR";
            clocked_on : "T";
            next_state : "!IQ";
        }
        pin ("T") {
            clock : "true";
            direction : input;
            timing () {
                related_pin : "T";
                timing_type : min_pulse_width;
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.24, 0.43, 1.16");
                }
            }
        }
        pin ("CLR") {
            direction : input;
            timing () {
                related_pin : "T";
                timing_type : recovery_rising;
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.12, 0.28, 0.49");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "T";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("delay_5x3") {
                    index_1("0.01, 0.03, 0.06, 0.1225, 0.3");
                    index_2("0.001, 0.0135, 0.05");
                    values("0.2000, 0.2500, 0.3000", \
                        "0.2200, 0.2700, 0.3200", \
                        "0.2400, 0.2900, 0.3400", \
                        "0.2600, 0.3100, 0.3600", \
                        "0.2800, 0.3300, 0.3800");
                }
                cell_fall ("delay_5x3") {
                    index_1("0.01, 0.03, 0.06, 0.1225, 0.3");
                    index_2("0.001, 0.0135, 0.05");
                    values("0.3000, 0.3500, 0.4000", \
                        "0.3200, 0.3700, 0.4200", \
                        "0.3400, 0.3900, 0.4400", \
                        "0.3600, 0.4100, 0.4600", \
                        "0.3800, 0.4300, 0.4800");
                }
            }
            timing () {
                related_pin : "CLR";
                timing_sense : negative_unate;
                timing_type : clear;
                cell_fall ("delay_5x3") {
                    index_1("0.01, 0.03, 0.06, 0.1225, 0.3");
                    index_2("0.001, 0.0135, 0.05");
                    values("0.1000, 0.1500, 0.2000", \
                        "0.1200, 0.1700, 0.2200", \
                        "0.1400, 0.1900, 0.2400", \
                        "0.1600, 0.2100, 0.2600", \
                        "0.1800, 0.2300, 0.2800");
                }
            }
        }
    }
}
