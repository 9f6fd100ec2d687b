# Case for tests/test_results_table.py: one drawn cell, a listed cell that is not drawn, a bench that
# includes both, one that includes the drawn cell alone, one that includes neither, and a command
# bench that lists both
[library]
cells = ["ring", "pump"]

[[cell]]
name = "ring"
layout = "build/ring.gds"

[[bench]]
name = "chain"
deck = "tests/cases/results/chain.spice"

[[bench]]
name = "bare"
deck = "tests/cases/results/ring.spice"

[[bench]]
name = "alone"
deck = "tests/cases/results/alone.spice"

[[bench]]
name = "fit"
command = "python3 fit.py"
cell = ["ring", "pump"]

[[spec]]
name = "agreement"
about = "Model against transistors"
figure = "fit.error_pct"
max = 10
unit = "%"

[[spec]]
name = "swing"
about = "Swing"
figure = "chain.swing_pct"
min = 60
unit = "%"

[[spec]]
name = "bare_swing"
about = "Swing of the drawn ring alone"
figure = "bare.swing_pct"
min = 60
unit = "%"

[[spec]]
name = "trip"
about = "Trip"
figure = "alone.trip_v"
min = 0.45
max = 0.65
unit = "V"

[[spec]]
name = "unrun"
about = "Not run"
figure = "alone.other"
max = 1
