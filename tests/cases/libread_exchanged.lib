/* Reader case: the base tables under a load-first template */
library (libread_exchanged) {
    time_unit : "1ns" ;
    capacitive_load_unit (1, pf) ;
    lu_table_template (load_by_slew) {
        variable_1 : total_output_net_capacitance ;
        variable_2 : input_net_transition ;
        index_1 ("1, 2, 3, 4") ;
        index_2 ("1, 2, 3") ;
    }
    cell (sky130_fd_sc_hd__lpflow_isobufsrc_1) {
        pin (X) {
            direction : output ;
            timing () {
                related_pin : "A" ;
                cell_rise (load_by_slew) {
                    index_1 ("0.0005, 0.002, 0.008, 0.03") ;
                    index_2 ("0.01, 0.05, 0.2") ;
                    values ("0.101, 0.111, 0.121", "0.102, 0.112, 0.122", \
                            "0.103, 0.113, 0.123", "0.104, 0.114, 0.124") ;
                }
                cell_fall (load_by_slew) {
                    index_1 ("0.0005, 0.002, 0.008, 0.03") ;
                    index_2 ("0.01, 0.05, 0.2") ;
                    values ("0.201, 0.211, 0.221", "0.202, 0.212, 0.222", \
                            "0.203, 0.213, 0.223", "0.204, 0.214, 0.224") ;
                }
                ocv_sigma_cell_rise (load_by_slew) {
                    sigma_type : early_and_late ;
                    index_1 ("0.0005, 0.002, 0.008, 0.03") ;
                    index_2 ("0.01, 0.05, 0.2") ;
                    values ("0.0101, 0.0111, 0.0121", "0.0102, 0.0112, 0.0122", \
                            "0.0103, 0.0113, 0.0123", "0.0104, 0.0114, 0.0124") ;
                }
            }
        }
    }
}
