[[corner]]
name = "typ"
process = "tt"
vdd = 2.5
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 2.375
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "function_typ"
figure = "channel.function_sndr_db"
min = 30
unit = "dB"
corners = ["typ"]
reason = "the main function at the typical corner alone"
about = "held samples of a full-scale input, sine-fitted"

[[spec]]
name = "bandwidth"
figure = "bandwidth.bw_1db_ghz"
min = 6
unit = "GHz"
about = "1 dB large-signal bandwidth of the held value"

[[spec]]
name = "sfdr"
figure = "sfdr.sfdr_dbc"
min = 38
unit = "dBc"
about = "full-scale 1.9375 GHz input, coherently sampled"

[[spec]]
name = "noise"
figure = "noise.noise_uvrms"
max = 700
unit = "uVrms"
about = "input-referred, differential; an estimate from .noise"

[[spec]]
name = "hold"
figure = "hold.hold_ps"
min = 100
unit = "ps"
about = "hold phase available to the quantizer"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 5
unit = "mV"
samples = 3
statistic = "sigma"
about = "input-referred offset before trim"

[[spec]]
name = "window_short"
figure = "window.ti_min_ps"
max = 15
unit = "ps"
about = "shortest integration window reached with the itune pin"

[[spec]]
name = "power"
figure = "channel.power_mw"
max = 100
unit = "mW"
corners = ["typ"]
reason = "the specification gives the power at the typical corner"

[[spec]]
name = "vce"
figure = "channel.vce_max_v"
max = 1.5
unit = "V"
about = "largest collector-emitter voltage of any npn13G2"

[[spec]]
name = "model_agreement"
figure = "model.gain_6g_error_db"
max = 0.5
unit = "dB"
about = "model against the extracted transistors at 6 GHz"

[[spec]]
name = "bandwidth_stretch"
figure = "bandwidth.bw_1db_ghz"
min = 9
unit = "GHz"
stretch = true

[[spec]]
name = "sndr_model"
figure = "model.sndr_5g_db"
min = 40
unit = "dB"
stretch = true
about = "full-scale 5 GHz input, on the model"
