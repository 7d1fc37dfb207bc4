/* Reader case: setup of D against SLEEP_B on 2 related by 3 constrained transitions, every entry distinct */
library (libread_constraint) {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    capacitive_load_unit (1, pf) ;
    lu_table_template (setup_2x3) {
        variable_1 : related_pin_transition ;
        variable_2 : constrained_pin_transition ;
        index_1 ("0.01, 1.5") ;
        index_2 ("0.01, 0.5, 1.5") ;
    }
    lu_table_template (pulse_2) {
        variable_1 : related_pin_transition ;
        index_1 ("0.01, 1.5") ;
    }
    cell (latch) {
        pin (D) {
            direction : input ;
            timing () {
                related_pin : "SLEEP_B" ;
                timing_type : setup_falling ;
                rise_constraint (setup_2x3) {
                    values ("0.011, 0.012, 0.013", "0.021, 0.022, 0.023") ;
                }
                ocv_sigma_rise_constraint (setup_2x3) {
                    sigma_type : early_and_late ;
                    values ("0.0011, 0.0012, 0.0013", "0.0021, 0.0022, 0.0023") ;
                }
            }
        }
        pin (SLEEP_B) {
            direction : input ;
            timing () {
                related_pin : "SLEEP_B" ;
                timing_type : min_pulse_width ;
                rise_constraint (pulse_2) {
                    values ("0.24, 0.35") ;
                }
            }
        }
    }
}
