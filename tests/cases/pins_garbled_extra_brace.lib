/* A brace too many ends the cell before pin Y */
library ("pins_garbled_extra_brace") {
    cell ("nokit_garbled") {
        pin ("A") {
            direction : "input";
        }
        }
        pin ("Y") {
            direction : "output";
        }
    }
}
