/* Reader case: a delay template that mixes a pin transition with a load */
library (libread_mixed_axes) {
    time_unit : "1ns" ;
    capacitive_load_unit (1, pf) ;
    lu_table_template (delay_2x3) {
        variable_1 : related_pin_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.01, 0.1") ;
        index_2 ("0.001, 0.01, 0.1") ;
    }
    cell (broken) {
        pin (X) {
            direction : output ;
            timing () {
                related_pin : "A" ;
                cell_rise (delay_2x3) {
                    values ("0.1, 0.2, 0.3", \
                            "0.4, 0.5, 0.6") ;
                }
            }
        }
    }
}
