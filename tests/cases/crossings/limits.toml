kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = { vrefp = 1.0, vrefn = 0.2, vcm = 0.6, ibias = 10e-6 }

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
params = { vrefp = 1.0, vrefn = 0.2, vcm = 0.6, ibias = 10e-6 }

[[spec]]
name = "ota_gain"
figure = "ota.dc_gain_db"
min = 60
unit = "dB"
at = { speed = [0, 1] }

[[spec]]
name = "int1_pm"
figure = "loops.int1_pm_deg"
min = 60
unit = "deg"
at = { speed = [0, 1] }

[[spec]]
name = "cm_pm"
figure = "loops.cm_pm_deg"
min = 45
unit = "deg"
at = { speed = [0, 1] }

[[spec]]
name = "int1_settle_fast"
figure = "int1_step.settle_ns"
max = 45
unit = "ns"
at = { speed = 1 }

[[spec]]
name = "comparator_offset"
figure = "comparator.offset_mv"
max = 12
unit = "mV"
samples = 30
statistic = "sigma"

[[spec]]
name = "power_fast"
figure = "ota.power_mw"
max = 1.7
unit = "mW"
corners = ["tt"]
reason = "typical corner only"
