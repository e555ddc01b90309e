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
{%- for hold in (1, 2) %}
{%- if hold == 1 %}

* First hold at the quiescent voltage, carrier off. The hold is 1 ohm, not
* less: a conductance of 1000 S left a rounding error in the solution near
* abstol, and a tightened transient then stopped on a step too small.
alterparam vhold = $vq_v
alterparam rhold = 1
{%- else %}

* The branch currents depend a little on OUT, which the first hold keeps at
* rest. So OUT is held once more at the change that the first hold predicts,
* and the post script finds where the net holding current with the carrier
* falls to zero.
let rect = (($ih_1_0) + ($ih_1_180)) / 2 - ($ibase_1) + ($gm_1) * (($dg_1_0) + ($dg_1_180)) / 2
let offset = rect * $rout_v
let vhold2 = $vq_v - offset
echo "hold2_offset_v = $&offset"
alterparam vhold = $&vhold2
alterparam amp = 0
{%- endif %}
reset
op
let ibase = -i(VHOLD)
let gm = {{ gm_vector }}
echo "hold{{ hold }}_base_a = $&ibase"
echo "hold{{ hold }}_gm_s = $&gm"
set ibase_{{ hold }} = $&ibase
set gm_{{ hold }} = $&gm
alterparam amp = {{ "%.9g" | format(source_amplitude_v) }}
{%- for run in runs %}
{%- for phase in (0, 180) %}

* hold {{ hold }}, {{ run.about }}, carrier at {{ phase }} degrees
alterparam phase = {{ phase }}
reset
option reltol={{ "%.3g" | format(run.reltol) }}
tran {{ "%.6g" | format(run.seconds) }} {{ "%.6g" | format(stop_s) }} 0 {{ "%.6g" | format(run.seconds) }}
let vgap = v(xdut.nb) - v(xdut.g1)
meas tran qhold integ i(VHOLD) from={{ "%.6g" | format(start_s) }} to={{ "%.6g" | format(end_s) }}
meas tran qgate integ vgap from={{ "%.6g" | format(start_s) }} to={{ "%.6g" | format(end_s) }}
let ihold = -qhold / {{ "%.6g" | format(end_s - start_s) }}
let dgate = qgate / {{ "%.6g" | format(end_s - start_s) }}
echo "ihold_{{ hold }}_{{ run.name }}_{{ phase }}_a = $&ihold"
echo "dgate_{{ hold }}_{{ run.name }}_{{ phase }}_v = $&dgate"
{%- if hold == 1 and run.name == "base" %}
meas tran gmax max v(xdut.g1) from={{ "%.6g" | format(start_s) }} to={{ "%.6g" | format(end_s) }}
meas tran gmin min v(xdut.g1) from={{ "%.6g" | format(start_s) }} to={{ "%.6g" | format(end_s) }}
let gamp = (gmax - gmin) / 2
echo "gate_{{ phase }}_v = $&gamp"
set ih_1_{{ phase }} = $&ihold
set dg_1_{{ phase }} = $&dgate
{%- endif %}
{%- endfor %}
{%- endfor %}
{%- endfor %}
alterparam amp = 0
alterparam rhold = 1e15
reset
