[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 0
res = "wcs"
cap = "wcs"

[library]
cells = ["amp", "bank"]

[[cell]]
name = "amp"
extracted = "build/extracted/amp.spice"

[[spec]]
name = "thd"
figure = "thd.thd_db"
max = -60
unit = "dB"

[[spec]]
name = "hp"
figure = "hp.fc_hz"
min = 20
max = 80
unit = "Hz"

[[spec]]
name = "hp_mismatch"
figure = "hp.fc_hz"
min = 20
max = 80
unit = "Hz"
samples = 3

[[spec]]
name = "bw"
figure = "bandwidth.f3db_hz"
min = 200000
unit = "Hz"

[[spec]]
name = "settle"
figure = "startup.settle_s"
max = 0.1
unit = "s"

[[spec]]
name = "gain"
figure = "ota.a0_db"
min = 64
unit = "dB"

[[spec]]
name = "model_error"
figure = "model.thd100_error_db"
max = 3
unit = "dB"

[[spec]]
name = "power"
figure = "power.supply_uw"
max = 200
unit = "uW"
stretch = true

[[spec]]
name = "sequence"
figure = "gainseq.failures"
max = 0

[[spec]]
name = "slack"
figure = "gainseq_flow.setup_slack_slow_ns"
min = 0
unit = "ns"
