/* Study library of the spatial bench's case cell: made-up sigma tables only */
library ("spatial_case_tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
    slew_derate_from_library : 1;
    nom_voltage : 1.8;
    capacitive_load_unit(1, "pf");
    lu_table_template ("case_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.02, 0.1, 0.5");
        index_2("0.001, 0.005, 0.02");
    }
    cell ("sky130_fd_sc_hd__spatial_case") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                ocv_sigma_cell_rise ("case_3x3") {
                  sigma_type : "early_and_late";
                  index_1("0.02, 0.1, 0.5");
                  index_2("0.001, 0.005, 0.02");
                  values("0.002, 0.004, 0.006", \
                         "0.003, 0.005, 0.007", \
                         "0.004, 0.006, 0.009");
                }
                ocv_sigma_rise_transition ("case_3x3") {
                  sigma_type : "early_and_late";
                  index_1("0.02, 0.1, 0.5");
                  index_2("0.001, 0.005, 0.02");
                  values("0.001, 0.003, 0.008", \
                         "0.0015, 0.0035, 0.0085", \
                         "0.003, 0.004, 0.009");
                }
                ocv_sigma_cell_fall ("case_3x3") {
                  sigma_type : "early_and_late";
                  index_1("0.02, 0.1, 0.5");
                  index_2("0.001, 0.005, 0.02");
                  values("0.008, 0.005, 0.003", \
                         "0.009, 0.006, 0.004", \
                         "0.0095, 0.007, 0.005");
                }
                ocv_sigma_fall_transition ("case_3x3") {
                  sigma_type : "early_and_late";
                  index_1("0.02, 0.1, 0.5");
                  index_2("0.001, 0.005, 0.02");
                  values("0.0008, 0.002, 0.005", \
                         "0.001, 0.0025, 0.0055", \
                         "0.002, 0.003, 0.006");
                }
            }
        }
    }
}
