# Made-up configuration of the datasheet tests: one row a side, and a stretch row
[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 40
unit = "mV"
corners = ["ss"]
about = "Smallest vertical eye at the preamp inputs"

[[spec]]
name = "prbs"
figure = "lane.symbol_errors"
max = 0
about = "Symbol errors after the demux"

[[spec]]
name = "energy_stretch"
figure = "lane.energy_pj_per_bit"
max = 1.0
unit = "pJ/bit"
corners = ["tt"]
stretch = true
about = "Energy per bit, stretch"
