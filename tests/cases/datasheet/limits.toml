kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40

[[spec]]
name = "gain"
figure = "ota1.gain_db"
min = 66
unit = "dB"
about = "stage-1 OTA open-loop DC gain at mid-scale output"

[[spec]]
name = "settling"
figure = "settle.err_uv"
max = 300
unit = "uV"
about = "full-scale stage-1 residue, error 150 ns after the amplification phase starts"

[[spec]]
name = "offset"
figure = "comparator.offset_mv"
min = -50
max = 50
unit = "mV"
about = "decision level against its ideal threshold"
samples = 30
statistic = "3sigma"

[[spec]]
name = "power"
figure = "convert.power_uw"
max = 240
unit = "uW"
about = "supply power while converting"
corners = ["tt"]
reason = "typical alone"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 56
unit = "dB"
about = "real-number model, full-scale sine"

[[spec]]
name = "sndr_stretch"
figure = "model.sndr_db"
min = 59
unit = "dB"
stretch = true
about = "the same figure against the stretch goal"

[[spec]]
name = "setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "worst setup slack of the routed control: slow and fast corners, checked once by the flow script itself, with a 5 % derate on every cell"
corners = ["tt"]
reason = "the flow times slow and fast itself"
