* nokit cards that include a file that is not there
.include "bins_nokit_absent.spice"
