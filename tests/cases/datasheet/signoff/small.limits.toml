# Limits of a small configuration for the datasheet generator's tests
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "test configuration"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vcc = 2.5}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vcc = 2.375}

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vcc = 2.625}

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 70.0
unit = "mW"
corners = ["tt"]
reason = "the specification states power at the typical corner"
about = "both rails, locked at 3.0 GHz (transistors)"

[[spec]]
name = "band_high"
figure = "ring_bands.high_ghz"
min = 3.2
unit = "GHz"
about = "highest frequency reached by the bands (transistors)"

[[spec]]
name = "supply_deviation"
figure = "ring_psr.deviation_pp_ps"
max = 6.0
unit = "ps"
about = "peak-to-peak phase deviation for 10 mV at 10 MHz on the 2.5 V rail (transistors)"

[[spec]]
name = "supply_deviation_mismatch"
figure = "ring_psr.deviation_pp_ps"
max = 6.0
unit = "ps"
samples = 5
about = "the same with device mismatch, fixed seeds (transistors)"

[[spec]]
name = "random_jitter"
figure = "model.rj_ps"
max = 20.0
unit = "ps rms"
about = "estimate over 100 kHz to 62.5 MHz, spread off (model)"

[[spec]]
name = "spread_depth"
figure = "model.depth_pct"
min = 0.45
max = 0.55
unit = "%"
about = "triangular down-spread depth at 31.25 kHz (model)"

[[spec]]
name = "logic_reset"
figure = "logic.unknown_outputs"
max = 0
corners = ["tt"]
reason = "the reset test runs once in Icarus, with no analog corner"
about = "outputs left unknown after reset"

[[spec]]
name = "random_jitter_stretch"
figure = "model.rj_ps"
max = 15.0
unit = "ps rms"
stretch = true
about = "random jitter estimate, stretch goal (model)"
