kind = "models"

[library]
cells = ["guestband_core"]
layout = "build/layout/{cell}.gds"
schematic = "build/spice/{cell}.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "gain_915"
figure = "ac.gain_915_db"
about = "Gain at 915 MHz"
min = 10
unit = "dB"

[[spec]]
name = "s11_915"
figure = "ac.s11_915_db"
about = "S11 at 915 MHz"
max = -7
unit = "dB"

[[spec]]
name = "startup"
figure = "startup.ramp_ratio"
about = "Drain current after a slow supply ramp"
min = 0.98
max = 1.02

[[spec]]
name = "idd_on"
figure = "supply.idd_on_ma"
about = "Enabled supply current"
max = 5.5
unit = "mA"
corners = ["tt"]

[[spec]]
name = "wake_gain"
figure = "wake.gain_settle_us"
about = "Wake-up, 2.44 GHz gain within 1 dB"
max = 1
unit = "us"

[[spec]]
name = "gain_915_mc"
figure = "ac.gain_915_db"
about = "Gain at 915 MHz, mismatch, mean less 3 sigma"
min = 10
unit = "dB"
samples = 30
statistic = "3sigma"

[[spec]]
name = "iip3_2440"
figure = "model.iip3_2440_dbm"
about = "IIP3 at 2.44 GHz, model two-tone run"
min = -15
unit = "dBm"

[[spec]]
name = "nf_915_stretch"
figure = "noise.nf_915_db"
about = "Noise figure at 915 MHz, stretch"
max = 4
unit = "dB"
stretch = true
corners = ["tt"]
