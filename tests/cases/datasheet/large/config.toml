[library]
layout = "build/layout/guestband_core.gds"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85

[[corner]]
name = "ff_hot_1v62"
process = "ff"
vdd = 1.62
temp = 85

[[spec]]
name = "block_2440_by_915"
figure = "large.change_2440_by_915_m30_db"
min = -1
max = 1
unit = "dB"

[[spec]]
name = "block_915_by_2440"
figure = "large.change_915_by_2440_m30_db"
min = -1
max = 1
unit = "dB"

[[spec]]
name = "compression_915"
figure = "large.change_915_m25_db"
min = -1
max = 1
unit = "dB"

[[spec]]
name = "compression_2440"
figure = "large.change_2440_m25_db"
min = -1
max = 1
unit = "dB"

[[spec]]
name = "block_1575_by_915"
figure = "large_gnss.change_1575_by_915_m30_db"
min = -1
max = 1
unit = "dB"

[[spec]]
name = "block_1575_by_2440"
figure = "large_gnss.change_1575_by_2440_m30_db"
min = -1
max = 1
unit = "dB"

[[spec]]
name = "agree_compression_915"
figure = "model.agree_915_m15_db"
min = -1
max = 1
unit = "dB"

[[spec]]
name = "agree_block_2440"
figure = "model.agree_block_2440_m20_db"
min = -1
max = 1
unit = "dB"

[[spec]]
name = "compression_915_stretch"
figure = "large.change_915_m25_db"
min = -0.5
unit = "dB"
stretch = true
corners = ["tt"]
