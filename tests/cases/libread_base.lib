/* Reader case: 3 slews by 4 loads, every entry distinct */
library (libread_base) {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    capacitive_load_unit (1, pf) ;
    nom_voltage : 1.8 ;
    operating_conditions (tt_025C_1v80) {
        process : 1.0 ;
        temperature : 25.0 ;
        voltage : 1.8 ;
    }
    lu_table_template (delay_3x4) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.01, 0.05, 0.2") ;
        index_2 ("0.0005, 0.002, 0.008, 0.03") ;
    }
    power_lut_template (power_3x4) {
        variable_1 : input_transition_time ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.01, 0.05, 0.2") ;
        index_2 ("0.0005, 0.002, 0.008, 0.03") ;
    }
    cell (sky130_fd_sc_hd__lpflow_isobufsrc_1) {
        area : 10.0096 ;
        pg_pin (VPWR) {
            pg_type : primary_power ;
            voltage_name : "VPWR" ;
        }
        leakage_power () {
            value : 0.0021 ;
            when : "A&SLEEP" ;
        }
        pin (A) {
            direction : input ;
            capacitance : 0.0017 ;
            rise_capacitance : 0.0016 ;
            fall_capacitance : 0.0018 ;
        }
        pin (SLEEP) {
            direction : input ;
            capacitance : 0.0024 ;
        }
        pin (X) {
            direction : output ;
            function : "(A&!SLEEP)" ;
            internal_power () {
                related_pin : "A" ;
                rise_power (power_3x4) {
                    values ("1, 2, 3, 4", "5, 6, 7, 8", "9, 10, 11, 12") ;
                }
            }
            timing () {
                related_pin : "A" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                cell_rise (delay_3x4) {
                    values ("0.101, 0.102, 0.103, 0.104", \
                            "0.111, 0.112, 0.113, 0.114", \
                            "0.121, 0.122, 0.123, 0.124") ;
                }
                cell_fall (delay_3x4) {
                    values ("0.201, 0.202, 0.203, 0.204", \
                            "0.211, 0.212, 0.213, 0.214", \
                            "0.221, 0.222, 0.223, 0.224") ;
                }
                ocv_sigma_cell_rise (delay_3x4) {
                    sigma_type : early_and_late ;
                    values ("0.0101, 0.0102, 0.0103, 0.0104", \
                            "0.0111, 0.0112, 0.0113, 0.0114", \
                            "0.0121, 0.0122, 0.0123, 0.0124") ;
                }
                ocv_sigma_cell_fall (delay_3x4) {
                    sigma_type : early ;
                    values ("0.0201, 0.0202, 0.0203, 0.0204", \
                            "0.0211, 0.0212, 0.0213, 0.0214", \
                            "0.0221, 0.0222, 0.0223, 0.0224") ;
                }
                ocv_sigma_cell_fall (delay_3x4) {
                    sigma_type : late ;
                    values ("0.0301, 0.0302, 0.0303, 0.0304", \
                            "0.0311, 0.0312, 0.0313, 0.0314", \
                            "0.0321, 0.0322, 0.0323, 0.0324") ;
                }
            }
        }
    }
}
