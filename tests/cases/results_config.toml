include = "tests/cases/results_limits.toml"

[[bench]]
name = "lane"
command = "python3 benches/lane.py"

[[bench]]
name = "lane10g"
command = "python3 benches/lane.py --rate 10"

[[bench]]
name = "pulse"
command = "python3 benches/pulse.py"

[[bench]]
name = "driver"
command = "python3 benches/driver.py"

[[bench]]
name = "model"
command = "python3 benches/model.py"

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "the logic has no circuit corner"

[[spec]]
name = "model_sampling_error"
figure = "lane.sampling_error_ps"
max = 6
unit = "ps"
