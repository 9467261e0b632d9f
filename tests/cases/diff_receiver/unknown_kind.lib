/* The inverter of receiver_first.lib with three tables that diff does not compare: a CCS driver waveform in the library, a CCS noise table on pin A and an LVF sigma table in the timing group. */
library ("receiver_small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0, "pf");
    lu_table_template ("del_1_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    driver_waveform_template ("waveform_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    normalized_driver_waveform ("waveform_2_3") {
        index_1("0.01, 1.5");
        index_2("0.1, 0.5, 0.9");
        values("0.0011, 0.0042, 0.0095", \
            "0.1650, 0.6300, 1.4250");
    }
    cell ("rx_inv") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0019;
            ccsn_first_stage () {
                is_needed : true;
                dc_current ("ccsn_dc") {
                    index_1("0, 1.8");
                    index_2("0, 1.8");
                    values("0.42, 0.0", \
                        "0.0, -0.37");
                }
            }
            receiver_capacitance () {
                receiver_capacitance1_rise ("del_1_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.01, 0.09");
                    values("0.001931, 0.001973, 0.001988", \
                        "0.002042, 0.002051, 0.002066");
                }
                receiver_capacitance1_fall ("del_1_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.01, 0.09");
                    values("0.001863, 0.001872, 0.001894", \
                        "0.002011, 0.002017, 0.002023");
                }
                receiver_capacitance2_rise ("del_1_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.01, 0.09");
                    values("0.001986, 0.001961, 0.001947", \
                        "0.002993, 0.002815, 0.002176");
                }
                receiver_capacitance2_fall ("del_1_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.01, 0.09");
                    values("0.002247, 0.002239, 0.002228", \
                        "0.003448, 0.003102, 0.002395");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.01, 0.09");
                    values("0.0213, 0.0452, 0.2471", \
                        "0.1865, 0.2496, 0.4712");
                }
                ocv_sigma_cell_rise ("del_1_2_3") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.01, 0.09");
                    values("0.0011, 0.0023, 0.0124", \
                        "0.0093, 0.0125, 0.0236");
                }
            }
        }
    }
}
