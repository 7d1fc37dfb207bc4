/* The file ends inside the cell */
library ("pins_garbled_end") {
    cell ("nokit_garbled") {
        pin ("A") {
            direction : "input";
        }
