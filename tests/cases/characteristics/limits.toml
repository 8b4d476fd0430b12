[[spec]]
name = "gain"
figure = "ac.gain_db"
max = 0.5
unit = "dB"
about = "gain error"

[[spec]]
name = "margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
about = "phase margin"

[[spec]]
name = "offset"
figure = "dc.vos_mv"
min = -3
max = 3
unit = "mV"
about = "offset, |mean|+3 sigma"

[[spec]]
name = "offset_cold"
figure = "dc.vos_mv"
min = -3
max = 3
unit = "mV"
about = "offset cold"

[[spec]]
name = "unused"
figure = "dc.vos_mv"
max = 3
unit = "mV"
about = "row of another run"
