kind = "models"
kit = "asap7"

[[spec]]
name = "eye_width"
figure = "lane.eye_width_ui"
min = 0.55
unit = "UI"

[[spec]]
name = "pulse_rise"
figure = "pulse.rise_mv"
min = 30
unit = "mV"
corners = ["ss"]
reason = "block rows are taken at the slow corner"

[[spec]]
name = "driver_pullup"
figure = "driver.pullup_ohm"
min = 67.5
max = 82.5
unit = "ohm"
corners = ["ss"]
reason = "block rows are taken at the slow corner"

[[spec]]
name = "lane_10g_errors"
figure = "lane10g.errors"
max = 0
unit = "bits"
corners = ["tt"]
reason = "stretch row at the typical corner"
stretch = true

[[spec]]
name = "margin_voltage"
figure = "model.margin_mv"
min = 6
unit = "mV"
corners = ["ss"]
reason = "block rows are taken at the slow corner"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
unit = "cases"
corners = ["tt"]
reason = "the logic bench simulates no circuit corner"

[[spec]]
name = "flow_violations"
figure = "flow.violations"
max = 0
unit = "markers"
corners = ["tt"]
reason = "the flow script checks its own routed layout"
