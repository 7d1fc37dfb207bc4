/* Reader case: the setup table of libread_constraint.lib with its axes exchanged and in ps */
library (libread_constraint_exchanged) {
    delay_model : table_lookup ;
    time_unit : "1ps" ;
    capacitive_load_unit (1, pf) ;
    lu_table_template (setup_2x3) {
        variable_1 : constrained_pin_transition ;
        variable_2 : related_pin_transition ;
        index_1 ("10, 500, 1500") ;
        index_2 ("10, 1500") ;
    }
    lu_table_template (pulse_2) {
        variable_1 : related_pin_transition ;
        index_1 ("10, 1500") ;
    }
    cell (latch) {
        pin (D) {
            direction : input ;
            timing () {
                related_pin : "SLEEP_B" ;
                timing_type : setup_falling ;
                rise_constraint (setup_2x3) {
                    values ("11, 21", "12, 22", "13, 23") ;
                }
                ocv_sigma_rise_constraint (setup_2x3) {
                    sigma_type : early_and_late ;
                    values ("1.1, 2.1", "1.2, 2.2", "1.3, 2.3") ;
                }
            }
        }
        pin (SLEEP_B) {
            direction : input ;
            timing () {
                related_pin : "SLEEP_B" ;
                timing_type : min_pulse_width ;
                rise_constraint (pulse_2) {
                    values ("240, 350") ;
                }
            }
        }
    }
}
