kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.14
temp = -20

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.26
temp = 85

[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 20
max = 26
unit = "dB"
about = "conversion voltage gain"

[[spec]]
name = "nf"
figure = "nf.nf_dsb_db"
max = 8
unit = "dB"
about = "DSB noise figure estimate at 1 MHz IF"

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -20
unit = "dBm"
about = "two-tone IIP3 at 2 MHz IF"

[[spec]]
name = "power"
figure = "quiescent.power_mw"
max = 10
unit = "mW"
corners = ["tt"]
reason = "typical only"
about = "active power, LO running"

[[spec]]
name = "powerdown"
figure = "powerdown.idd_ua"
max = 5
unit = "uA"
at = {temp = 85}
about = "supply current with enable low, 85 C"

[[spec]]
name = "nf_stretch"
figure = "nf.nf_dsb_db"
max = 6.5
unit = "dB"
stretch = true

[[spec]]
name = "if_offset"
figure = "quiescent.if_offset_mv"
unit = "mV"
samples = 20
statistic = "sigma"
stretch = true
about = "untrimmed IF DC offset, sigma of 20 mismatch samples"
