# benches and a row for the crossings script's tests
[[bench]]
name = "scaled"
deck = "tests/cases/crossings/scaled.sp"
cell = ["loop_filter"]

[[bench]]
name = "stops"
deck = "tests/cases/crossings/stops.sp"
cell = []

[[spec]]
name = "scaled_current"
figure = "scaled.current_ma"
max = 2.0
unit = "mA"
corners = ["tt"]
reason = "test row"
about = "current of the scaled resistor"
