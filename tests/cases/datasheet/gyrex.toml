# trimmed gyrex configuration for the datasheet generator's tests

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 125

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40

[[bench]]
name = "loop"
command = "python3 -m benches.loop"

[[bench]]
name = "model"
command = "python3 -m benches.model_bench"

[[bench]]
name = "logic"
command = "python3 -m benches.logic bench"

[[bench]]
name = "flow"
command = "python3 -m flow.bench"
no_corners = "the flow runs its own Liberty corners"

[[bench]]
name = "osc"
deck = "benches/osc.sp"

[[bench]]
name = "buffer"
deck = "benches/buffer.sp"

[[bench]]
name = "mux"
deck = "benches/mux.sp"
post = "python3 -m benches.pulse"

[[bench]]
name = "sync"
deck = "benches/sync.sp"

[[bench]]
name = "bias"
deck = "benches/bias.sp"

[[bench]]
name = "pfd"
deck = "benches/pfd.sp"

[[bench]]
name = "pump"
deck = "benches/pump.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "ring"
deck = "benches/ring.sp"
post = "python3 model/kick.py"

[[bench]]
name = "walk"
command = "python3 -m benches.walk"

[[bench]]
name = "prescaler"
deck = "benches/prescaler.sp"

[[bench]]
name = "divider"
deck = "benches/divider.sp"

[[bench]]
name = "comparator"
deck = "benches/comparator.sp"

[[bench]]
name = "powerdown"
command = "python3 -m benches.powerdown"

[[spec]]
name = "bandwidth_low"
figure = "model.bandwidth_min_mhz"
min = 1.2

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 12.0
corners = ["slow"]

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 9.0
corners = ["slow"]
stretch = true

[[spec]]
name = "lock_typical"
figure = "loop.lock_error_ps"
max = 50.0
corners = ["typical"]

[[spec]]
name = "lock_every_corner"
figure = "loop.lock_error_ps"
max = 50.0

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0.0
corners = ["typical"]

[[spec]]
name = "setup_slack"
figure = "flow.setup_slack_ns"
min = 0.0
corners = ["typical"]

[[spec]]
name = "range_high"
figure = "osc.fmax_mhz"
min = 1000.0

[[spec]]
name = "duty_cycle"
figure = "buffer.duty_pct"
min = 47.0
max = 53.0
corners = ["typical", "slow", "fast"]
samples = 10

[[spec]]
name = "buffer_edge"
figure = "buffer.edge_ps"
max = 80
corners = ["typical", "slow", "fast"]
samples = 10

[[spec]]
name = "mux_pulse"
figure = "mux.shortest_pulse_ratio"
min = 0.465
unit = "period"
about = "shortest clk_out pulse over the VCO period"

[[spec]]
name = "mux_sync_time_constant"
figure = "sync.tau_ps"
max = 40
unit = "ps"
corners = ["slow"]
about = "first synchroniser flop's time constant"

[[spec]]
name = "walk_slope"
figure = "walk.slope_ratio"
min = 0.7
max = 1.3
corners = ["typical"]

[[spec]]
name = "bias_start"
figure = "bias.start_us"
max = 1

[[spec]]
name = "pfd_reset"
figure = "pfd.reset_ps"
min = 150
max = 250

[[spec]]
name = "pump_preset"
figure = "pump.preset_err_mv"
max = 10

[[spec]]
name = "ring_edge"
figure = "ring.edge_fraction"
max = 0.25

[[spec]]
name = "prescaler_speed"
figure = "prescaler.fmax_ghz"
min = 2.94

[[spec]]
name = "divider_speed"
figure = "divider.fmax_ghz"
min = 1.47

[[spec]]
name = "comparator_threshold"
figure = "comparator.thr_err_mv"
max = 10
corners = ["typical", "slow", "fast"]
samples = 2

[[spec]]
name = "comparator_kickback"
figure = "comparator.kickback_fc"
max = 0.5
corners = ["typical", "slow", "fast"]
samples = 2

[[spec]]
name = "powerdown_current"
figure = "powerdown.supply_ua"
max = 100
corners = ["fast"]
