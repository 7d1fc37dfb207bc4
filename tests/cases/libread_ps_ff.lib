/* Reader case: the base library in picoseconds and femtofarads */
library (libread_ps_ff) {
    time_unit : "1ps" ;
    capacitive_load_unit (1.0, "ff") ;
    lu_table_template (delay_3x4) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("10, 50, 200") ;
        index_2 ("0.5, 2, 8, 30") ;
    }
    cell (sky130_fd_sc_hd__lpflow_isobufsrc_1) {
        area : 10.0096 ;
        pin (A) {
            direction : input ;
            capacitance : 1.7 ;
            rise_capacitance : 1.6 ;
            fall_capacitance : 1.8 ;
        }
        pin (SLEEP) {
            direction : input ;
            capacitance : 2.4 ;
        }
        pin (X) {
            direction : output ;
            function : "(A&!SLEEP)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                cell_rise (delay_3x4) {
                    values ("101, 102, 103, 104", "111, 112, 113, 114", "121, 122, 123, 124") ;
                }
                cell_fall (delay_3x4) {
                    values ("201, 202, 203, 204", "211, 212, 213, 214", "221, 222, 223, 224") ;
                }
                ocv_sigma_cell_rise (delay_3x4) {
                    sigma_type : early_and_late ;
                    values ("10.1, 10.2, 10.3, 10.4", "11.1, 11.2, 11.3, 11.4", "12.1, 12.2, 12.3, 12.4") ;
                }
                ocv_sigma_cell_fall (delay_3x4) {
                    sigma_type : early ;
                    values ("20.1, 20.2, 20.3, 20.4", "21.1, 21.2, 21.3, 21.4", "22.1, 22.2, 22.3, 22.4") ;
                }
                ocv_sigma_cell_fall (delay_3x4) {
                    sigma_type : late ;
                    values ("30.1, 30.2, 30.3, 30.4", "31.1, 31.2, 31.3, 31.4", "32.1, 32.2, 32.3, 32.4") ;
                }
            }
        }
    }
}
