# Results table test rows

[[spec]]
name = "fo"
figure = "ac.fo_khz"
min = 45
max = 80
unit = "kHz"
about = "Cutoff frequency fo, untrimmed"

[[spec]]
name = "thd"
figure = "sine.thd_db"
max = -40
unit = "dB"
about = "THD at m = 0.44, 10 kHz"

[[spec]]
name = "core_loops"
figure = "loops.pm_min_deg"
min = 45
unit = "deg"
about = "Smallest phase margin"

[[spec]]
name = "fo_trimmed"
figure = "trim.fo_error_pct"
max = 10
unit = "%"
stretch = true
about = "fo error from 61 kHz after trim at the best code"

[[spec]]
name = "snr"
figure = "budget.snr_db"
min = 50
unit = "dB"
stretch = true
about = "SNR at m = 0.44, noise budget"
