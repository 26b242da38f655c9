kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "dco_fmax"
figure = "blocks.dco_fmax_mhz"
min = 1000
unit = "MHz"
about = "Highest DCO frequency (schematic, DCO bench)"

[[spec]]
name = "dco_overlap_mismatch"
figure = "mismatch.dco_band_overlap"
min = 0.3333333333333333
unit = "band"
samples = 2
about = "Least band overlap in each mismatch sample (schematic, DCO bench)"

[[spec]]
name = "dtc_step"
figure = "blocks.dtc_step_max_ps"
max = 15
unit = "ps"
about = "Largest DTC step (extracted layout, DTC bench)"

[[spec]]
name = "dtc_inl"
figure = "blocks.dtc_inl_lsb"
max = 1
unit = "LSB"
stretch = true
about = "DTC INL over all codes (extracted layout, DTC bench)"

[[spec]]
name = "jitter"
figure = "blocks.jitter_rms_ps"
max = 20
unit = "ps"
corners = ["tt"]
reason = "at the typical corner only"
about = "Integrated jitter (model estimate)"

[[spec]]
name = "lock_time"
figure = "blocks.lock_time_us"
max = 10
unit = "us"
about = "Lock declared after reset release (model)"

[[spec]]
name = "analog_power"
figure = "loop.analog_power_mw"
max = 12
unit = "mW"
corners = ["tt"]
reason = "at the typical corner only"
about = "Analog supply power in lock (schematic, closed-loop run)"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "failures"
corners = ["tt"]
reason = "no process corner applies"
about = "Failures of the self-checking logic bench"
