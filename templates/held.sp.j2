* quiescent voltage of OUT and the gate of the input device
op
let vq = v(OUT)
let vg = v(xdut.g1)
echo "vout_q_v = $&vq"
echo "vgate_q_v = $&vg"
set vq_v = $&vq

* resistance of OUT with the hold open and the carrier off
ac lin 1 {{ "%.6g" | format(flat_hz) }} {{ "%.6g" | format(flat_hz) }}
let rout = mag(v(OUT))
echo "rout_ohm = $&rout"
set rout_v = $&rout

* holding current at the quiescent voltage without the carrier
alterparam vhold = $vq_v
alterparam rhold = 1e-3
reset
op
let ibase = -i(VHOLD)
echo "ihold_base_a = $&ibase"
set ibase_v = $&ibase
alterparam amp = {{ "%.9g" | format(source_amplitude_v) }}
{%- for step in steps %}
{%- for phase in (0, 180) %}

* step {{ step.name }}, carrier at {{ phase }} degrees
alterparam phase = {{ phase }}
reset
tran {{ "%.6g" | format(step.seconds) }} {{ "%.6g" | format(stop_s) }} 0 {{ "%.6g" | format(step.seconds) }}
meas tran ihold avg i(VHOLD) from={{ "%.6g" | format(start_s) }} to={{ "%.6g" | format(stop_s) }}
meas tran gmax max v(xdut.g1) from={{ "%.6g" | format(start_s) }} to={{ "%.6g" | format(stop_s) }}
meas tran gmin min v(xdut.g1) from={{ "%.6g" | format(start_s) }} to={{ "%.6g" | format(stop_s) }}
let ihold = -ihold
let gamp = (gmax - gmin) / 2
echo "ihold_{{ step.name }}_{{ phase }}_a = $&ihold"
echo "gate_{{ step.name }}_{{ phase }}_v = $&gamp"
set ih_{{ step.name }}_{{ phase }} = $&ihold
{%- endfor %}
{%- endfor %}

* Holding OUT freezes the bias of the input device, which follows OUT through
* the node that RO shares with the diode stack. So OUT is held once more at
* the change that the figures so far predict, and the post script finds
* where the net holding current with the carrier falls to zero.
let rect = 2 * ($ih_s3_0 + $ih_s3_180) / 2 - ($ih_s2_0 + $ih_s2_180) / 2 - $ibase_v
let offset = rect * $rout_v
let vhold2 = $vq_v - offset
echo "hold2_offset_v = $&offset"
alterparam vhold = $&vhold2
alterparam amp = 0
reset
op
let ibase2 = -i(VHOLD)
echo "ihold2_base_a = $&ibase2"
alterparam amp = {{ "%.9g" | format(source_amplitude_v) }}
{%- set finest = steps[-1] %}
{%- for phase in (0, 180) %}

* step {{ finest.name }} at the second hold, carrier at {{ phase }} degrees
alterparam phase = {{ phase }}
reset
tran {{ "%.6g" | format(finest.seconds) }} {{ "%.6g" | format(stop_s) }} 0 {{ "%.6g" | format(finest.seconds) }}
meas tran ihold avg i(VHOLD) from={{ "%.6g" | format(start_s) }} to={{ "%.6g" | format(stop_s) }}
let ihold = -ihold
echo "ihold2_{{ finest.name }}_{{ phase }}_a = $&ihold"
{%- endfor %}
alterparam amp = 0
alterparam rhold = 1e15
reset
