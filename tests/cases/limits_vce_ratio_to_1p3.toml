# a case for size, not the specification: the specification with the vce_ratio row
# widened to 1.3, so that the committed figures give a proposal that meets every row
kind = "analog"
kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27
params = {vdd_lv = 1.2}

[[corner]]
name = "slow_hot"
process = "ss"
res = "wcs"
cap = "wcs"
hbt = "wcs"
vdd = 1.5
temp = 75
params = {vdd_lv = 1.2}

[[corner]]
name = "fast_cold"
process = "ff"
res = "bcs"
cap = "bcs"
hbt = "bcs"
vdd = 1.5
temp = 25
params = {vdd_lv = 1.2}

# BINDING ROWS
[[spec]]
name = "pout_sat"
figure = "large_signal.pout_sat_dbm"
min = 13
unit = "dBm"
about = "saturated output power into 50 ohm"
cell = "stack_pa"

[[spec]]
name = "pae_peak"
figure = "large_signal.pae_peak_pct"
min = 20
unit = "%"
about = "peak power-added efficiency"
cell = "stack_pa"

[[spec]]
name = "gain_at_peak_pae"
figure = "large_signal.gain_at_peak_pae_db"
min = 7
unit = "dB"
about = "power gain at the drive of peak PAE"
cell = "stack_pa"

# BVCBO is the minimum of NPN13G2_BVCBO in the SG13G2 Process Specification, section 3.1.
# The bench reads it from the kit at run time, and a run without it fails.
[[spec]]
name = "vcb_q1"
figure = "large_signal.vcb_q1_frac"
max = 0.9
unit = "of BVCBO"
about = "peak collector-base voltage of any Q1 device over the drive sweep"
cell = "stack_pa"

[[spec]]
name = "vcb_q2"
figure = "large_signal.vcb_q2_frac"
max = 0.9
unit = "of BVCBO"
about = "peak collector-base voltage of any Q2 device over the drive sweep"
cell = "stack_pa"

[[spec]]
name = "vce_ratio"
figure = "large_signal.vce_ratio"
min = 0.8
max = 1.3
about = "peak VCE of Q2 over peak VCE of Q1 at the drive of peak PAE"
cell = "stack_pa"

[[spec]]
name = "vce_ratio_mc"
figure = "balance.vce_ratio"
min = 0.8
max = 1.25
samples = 40
about = "peak VCE of Q2 over peak VCE of Q1 at rated drive, every mismatch sample"
cell = "stack_pa"

[[spec]]
name = "gain_drift"
figure = "small_signal.gain_drift_db"
max = 1.0
unit = "dB"
about = "change of small-signal gain from 25 C to 75 C under constant-IC bias"
cell = "stack_pa"

# STRETCH ROWS
[[spec]]
name = "bw_1db"
figure = "bandwidth.bw_1db_ghz"
min = 5
unit = "GHz"
about = "-1 dB output-power bandwidth at rated drive"
stretch = true

[[spec]]
name = "core_area"
figure = "stack_pa.area_um2"
max = 50000
unit = "um2"
about = "bounding box of the block"
stretch = true

[[spec]]
name = "gain_drift_fixed_vbe"
figure = "small_signal.gain_drift_fixed_vbe_db"
unit = "dB"
about = "change of small-signal gain from 25 C to 75 C under fixed-VBE bias, printed for comparison"
stretch = true
