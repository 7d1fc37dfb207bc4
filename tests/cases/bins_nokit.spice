* nokit corner cards, which include the bins file twice
.param mismatch_factor=1
.subckt  nokit_fet  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
Mnokit_fet  d g s b nokit_model l = {l} w = {w} nf = {nf}
.ends nokit_fet
.include "bins_nokit_cards.spice"
.include bins_nokit_cards.spice
