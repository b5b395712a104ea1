include = "signoff/small.limits.toml"

[library]
cells = ["cp", "ring", "outbuf", "bias"]
schematic = "spice/{cell}.sp"

[[cell]]
name = "ring"
layout = "build/layout/ring.gds"

[[bench]]
name = "loop"
cell = ["cp", "ring", "outbuf", "bias"]
command = "python3 benches/loop.py"

[[bench]]
name = "ring_bands"
cell = ["ring", "bias"]
command = "python3 benches/ring_bands.py"

[[bench]]
name = "ring_psr"
cell = ["ring", "bias"]
command = "python3 benches/ring_psr.py"

[[bench]]
name = "model"
cell = ["cp", "ring", "outbuf", "bias"]
command = "python3 benches/model.py"

[[bench]]
name = "outbuf"
cell = ["outbuf", "bias"]
command = "python3 benches/outbuf.py"

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "no analog corner"

[[spec]]
name = "outbuf_swing"
figure = "outbuf.swing_mv"
min = 250.0
unit = "mV"
about = "single-ended swing of clk_out at 3.2 GHz, the smaller side | both sides loaded (transistors)"

[[spec]]
name = "swing_mismatch"
figure = "outbuf.swing_mv"
min = 250.0
unit = "mV"
samples = 3
about = "the same with device mismatch, fixed seeds (transistors)"
