# Crossing record fixture
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.14
temp = 0

[[corner]]
name = "hot"
process = "ff"
vdd = 1.2
temp = 70
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "clock_nonoverlap"
figure = "clockgen.nonoverlap_us"
min = 0.5
unit = "us"

[[spec]]
name = "chop_period"
figure = "clockgen.chop_period_us"
min = 799
max = 801
unit = "us"

[[spec]]
name = "startup"
figure = "startup.cm_settle_cycles"
max = 10
unit = "cycles"
