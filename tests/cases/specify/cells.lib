/* ============================================================================
   cells.lib: small Liberty tables for the specify tests
   ============================================================================ */

library ("specify_cases") {
    /* Every table holds its expected delay at the fourth slew and 0.0135 pF,
       and each neighbouring entry differs from it. */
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

    /* inverter, transitions present and unused */
    cell ("case_inv") {
        area : 5.6304;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x3") {
                    index_1("0.01, 0.03, 0.06, 0.1225, 0.3");
                    index_2("0.001, 0.0135, 0.05");
                    values("0.1300, 0.1800, 0.2300", \
                        "0.1400, 0.1900, 0.2400", \
                        "0.1500, 0.2000, 0.2500", \
                        "0.1600, 0.2100, 0.2600", \
                        "0.1700, 0.2200, 0.2700");
                }
                rise_transition ("delay_5x3") {
                    index_1("0.01, 0.03, 0.06, 0.1225, 0.3");
                    index_2("0.001, 0.0135, 0.05");
                    values("0.4200, 0.4700, 0.5200", \
                        "0.4300, 0.4800, 0.5300", \
                        "0.4400, 0.4900, 0.5400", \
                        "0.4500, 0.5000, 0.5500", \
                        "0.4600, 0.5100, 0.5600");
                }
                cell_fall ("delay_5x3") {
                    index_1("0.01, 0.03, 0.06, 0.1225, 0.3");
                    index_2("0.001, 0.0135, 0.05");
                    values("0.0300, 0.0800, 0.1300", \
                        "0.0400, 0.0900, 0.1400", \
                        "0.0500, 0.1000, 0.1500", \
                        "0.0600, 0.1100, 0.1600", \
                        "0.0700, 0.1200, 0.1700");
                }
                fall_transition ("delay_5x3") {
                    index_1("0.01, 0.03, 0.06, 0.1225, 0.3");
                    index_2("0.001, 0.0135, 0.05");
                    values("0.5200, 0.5700, 0.6200", \
                        "0.5300, 0.5800, 0.6300", \
                        "0.5400, 0.5900, 0.6400", \
                        "0.5500, 0.6000, 0.6500", \
                        "0.5600, 0.6100, 0.6600");
                }
            }
        }
    }

    /* two groups per input, the slower one on each edge in either group */
    cell ("case_xor") {
        area : 5.6304;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Z") {
            direction : output;
            function : "A^B";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x3") {
                    index_1("0.01, 0.03, 0.06, 0.1225, 0.3");
                    index_2("0.001, 0.0135, 0.05");
                    values("0.2500, 0.3000, 0.3500", \
                        "0.2600, 0.3100, 0.3600", \
                        "0.2700, 0.3200, 0.3700", \
                        "0.2800, 0.3300, 0.3800", \
                        "0.2900, 0.3400, 0.3900");
                }
                cell_fall ("delay_5x3") {
                    index_1("0.01, 0.03, 0.06, 0.1225, 0.3");
                    index_2("0.001, 0.0135, 0.05");
                    values("0.1200, 0.1700, 0.2200", \
                        "0.1300, 0.1800, 0.2300", \
                        "0.1400, 0.1900, 0.2400", \
                        "0.1500, 0.2000, 0.2500", \
                        "0.1600, 0.2100, 0.2600");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x3") {
                    index_1("0.01, 0.03, 0.06, 0.1225, 0.3");
                    index_2("0.001, 0.0135, 0.05");
                    values("0.2300, 0.2800, 0.3300", \
                        "0.2400, 0.2900, 0.3400", \
                        "0.2500, 0.3000, 0.3500", \
                        "0.2600, 0.3100, 0.3600", \
                        "0.2700, 0.3200, 0.3700");
                }
                cell_fall ("delay_5x3") {
                    index_1("0.01, 0.03, 0.06, 0.1225, 0.3");
                    index_2("0.001, 0.0135, 0.05");
                    values("0.1400, 0.1900, 0.2400", \
                        "0.1500, 0.2000, 0.2500", \
                        "0.1600, 0.2100, 0.2600", \
                        "0.1700, 0.2200, 0.2700", \
                        "0.1800, 0.2300, 0.2800");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x3") {
                    index_1("0.01, 0.03, 0.06, 0.1225, 0.3");
                    index_2("0.001, 0.0135, 0.05");
                    values("0.3300, 0.3800, 0.4300", \
                        "0.3400, 0.3900, 0.4400", \
                        "0.3500, 0.4000, 0.4500", \
                        "0.3600, 0.4100, 0.4600", \
                        "0.3700, 0.4200, 0.4700");
                }
                cell_fall ("delay_5x3") {
                    index_1("0.01, 0.03, 0.06, 0.1225, 0.3");
                    index_2("0.001, 0.0135, 0.05");
                    values("0.2000, 0.2500, 0.3000", \
                        "0.2100, 0.2600, 0.3100", \
                        "0.2200, 0.2700, 0.3200", \
                        "0.2300, 0.2800, 0.3300", \
                        "0.2400, 0.2900, 0.3400");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x3") {
                    index_1("0.01, 0.03, 0.06, 0.1225, 0.3");
                    index_2("0.001, 0.0135, 0.05");
                    values("0.3500, 0.4000, 0.4500", \
                        "0.3600, 0.4100, 0.4600", \
                        "0.3700, 0.4200, 0.4700", \
                        "0.3800, 0.4300, 0.4800", \
                        "0.3900, 0.4400, 0.4900");
                }
                cell_fall ("delay_5x3") {
                    index_1("0.01, 0.03, 0.06, 0.1225, 0.3");
                    index_2("0.001, 0.0135, 0.05");
                    values("0.1800, 0.2300, 0.2800", \
                        "0.1900, 0.2400, 0.2900", \
                        "0.2000, 0.2500, 0.3000", \
                        "0.2100, 0.2600, 0.3100", \
                        "0.2200, 0.2700, 0.3200");
                }
            }
        }
    }

    /* clear and combinational groups from CLR */
    cell ("case_clear") {
        area : 5.6304;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("CLR") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Z") {
            direction : output;
            state_function : "IQ";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x3") {
                    index_1("0.01, 0.03, 0.06, 0.1225, 0.3");
                    index_2("0.001, 0.0135, 0.05");
                    values("0.1900, 0.2400, 0.2900", \
                        "0.2000, 0.2500, 0.3000", \
                        "0.2100, 0.2600, 0.3100", \
                        "0.2200, 0.2700, 0.3200", \
                        "0.2300, 0.2800, 0.3300");
                }
                cell_fall ("delay_5x3") {
                    index_1("0.01, 0.03, 0.06, 0.1225, 0.3");
                    index_2("0.001, 0.0135, 0.05");
                    values("0.2800, 0.3300, 0.3800", \
                        "0.2900, 0.3400, 0.3900", \
                        "0.3000, 0.3500, 0.4000", \
                        "0.3100, 0.3600, 0.4100", \
                        "0.3200, 0.3700, 0.4200");
                }
            }
            timing () {
                related_pin : "CLR";
                timing_sense : negative_unate;
                timing_type : clear;
                cell_fall ("delay_5x3") {
                    index_1("0.01, 0.03, 0.06, 0.1225, 0.3");
                    index_2("0.001, 0.0135, 0.05");
                    values("0.0100, 0.0600, 0.1100", \
                        "0.0200, 0.0700, 0.1200", \
                        "0.0300, 0.0800, 0.1300", \
                        "0.0400, 0.0900, 0.1400", \
                        "0.0500, 0.1000, 0.1500");
                }
            }
            timing () {
                related_pin : "CLR";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x3") {
                    index_1("0.01, 0.03, 0.06, 0.1225, 0.3");
                    index_2("0.001, 0.0135, 0.05");
                    values("0.0700, 0.1200, 0.1700", \
                        "0.0800, 0.1300, 0.1800", \
                        "0.0900, 0.1400, 0.1900", \
                        "0.1000, 0.1500, 0.2000", \
                        "0.1100, 0.1600, 0.2100");
                }
            }
        }
        pin ("IQ") {
            direction : internal;
            internal_node : "IQ";
        }
        statetable ("A CLR", "IQ") {
            table : "H L : - : H, - H : - : L, L L : - : N";
        }
    }

    /* no timing group */
    cell ("case_tie") {
        area : 5.6304;
        pin ("HI") {
            direction : output;
            function : "1";
        }
    }
}
