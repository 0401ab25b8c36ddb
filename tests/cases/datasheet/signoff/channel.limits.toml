kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = 0

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = 70

[[spec]]
name = "transimpedance"
figure = "ac.zt_dbohm"
min = 60
unit = "dBOhm"
about = "Transimpedance"

[[spec]]
name = "noise"
figure = "noise.in_avg_pa"
max = 10
unit = "pA/rtHz"
corners = ["slow"]
at = { temp = 70 }
about = "Input noise"

[[spec]]
name = "ripple_100k"
figure = "psr.psr100k_db"
min = 30
unit = "dB"
at = { vdd = 1.62 }
about = "Ripple rejection at 100 kHz"

[[spec]]
name = "injector_error_mismatch"
figure = "injector.err_db"
max = 1
unit = "dB"
samples = 3
about = "Injector error over mismatch"

[[spec]]
name = "model_agreement"
figure = "model.err100m_db"
max = 1
unit = "dB"
about = "Model against transistors"

[[spec]]
name = "ripple_10m"
figure = "psr.psr10m_db"
min = 20
unit = "dB"
stretch = true
about = "Ripple rejection at 10 MHz"
