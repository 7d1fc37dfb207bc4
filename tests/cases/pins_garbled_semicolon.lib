/* An attribute without its semicolon */
library ("pins_garbled_semicolon") {
    cell ("nokit_garbled") {
        pin ("A") {
            direction : "input"
            related_power_pin : "VPWR";
        }
    }
}
