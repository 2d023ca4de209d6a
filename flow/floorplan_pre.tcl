# the stock floorplan step repairs timing before it sets dont_use, so it could size a gate up to X2
set_dont_use $::env(DONT_USE_CELLS)
