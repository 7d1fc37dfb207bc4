/* Pin A is not closed, so pin Y falls inside it */
library ("pins_garbled_brace") {
    cell ("nokit_garbled") {
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
        }
    }
    cell ("nokit_after") {
    }
}
