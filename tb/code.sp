* level code held at the parameter code, from the bench supply
.param code=0
vlvl0 lvl0 0 {vdd*(code - 2*floor(code/2))}
vlvl1 lvl1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vlvl2 lvl2 0 {vdd*floor(code/4)}

* the code's gain 1 + code/56 as a node, for the decks' measures
vgain level_gain 0 {1 + code/56}
