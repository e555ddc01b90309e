* Case 2 of the second review: two pi stages into 50 ohm and an open gate
* ==============================================================================
* case2_attenuator_load.spice    Two-stage attenuator against two loads
* ==============================================================================
* corner.spice holds the model lines of one corner and pi_stage_first_drawn.spice
* the first drawn pi stage. The test copies both into the run folder.

.include corner.spice
.include pi_stage_first_drawn.spice

* ------------------------------------------------------------------------------
* Controls and source
* ------------------------------------------------------------------------------
* A stage passes with VG at VDD and VGB at 0, and attenuates with them swapped.
* Stage 1 attenuates when B0 is asserted and stage 2 when B1 is asserted.

VHI HI  0 1.8
VLO LO  0 0
VS  SRC 0 DC 0 AC 1

.subckt two_stage IN OUT VG1 VGB1 VG2 VGB2
X1 IN  MID VG1 VGB1 0 pi_stage
X2 MID OUT VG2 VGB2 0 pi_stage
.ends two_stage

* ------------------------------------------------------------------------------
* Four states into 50 ohm
* ------------------------------------------------------------------------------

RS00 SRC IN00 50
RS01 SRC IN01 50
RS10 SRC IN10 50
RS11 SRC IN11 50
XA00 IN00 OUT00 HI LO HI LO two_stage
XA01 IN01 OUT01 LO HI HI LO two_stage
XA10 IN10 OUT10 HI LO LO HI two_stage
XA11 IN11 OUT11 LO HI LO HI two_stage
RL00 OUT00 0 50
RL01 OUT01 0 50
RL10 OUT10 0 50
RL11 OUT11 0 50

* ------------------------------------------------------------------------------
* Four states into an open gate
* ------------------------------------------------------------------------------

RT00 SRC JN00 50
RT01 SRC JN01 50
RT10 SRC JN10 50
RT11 SRC JN11 50
XB00 JN00 GT00 HI LO HI LO two_stage
XB01 JN01 GT01 LO HI HI LO two_stage
XB10 JN10 GT10 HI LO LO HI two_stage
XB11 JN11 GT11 LO HI LO HI two_stage
RG00 GT00 0 1G
RG01 GT01 0 1G
RG10 GT10 0 1G
RG11 GT11 0 1G

.control
ac lin 1 2.45G 2.45G

* loss and steps into 50 ohm
let loss_00_db = -db(2 * v(out00))
let loss_01_db = -db(2 * v(out01))
let loss_10_db = -db(2 * v(out10))
let loss_11_db = -db(2 * v(out11))
let step_01_db = loss_01_db - loss_00_db
let step_10_db = loss_10_db - loss_00_db
let step_11_db = loss_11_db - loss_00_db
echo "loss_00_db = $&loss_00_db"
echo "step_01_db = $&step_01_db"
echo "step_10_db = $&step_10_db"
echo "step_11_db = $&step_11_db"

* steps into the open gate, from the voltage gain
let open_step_01_db = db(v(gt00)) - db(v(gt01))
let open_step_10_db = db(v(gt00)) - db(v(gt10))
let open_step_11_db = db(v(gt00)) - db(v(gt11))
let open_gain_00_db = db(v(gt00))
echo "open_gain_00_db = $&open_gain_00_db"
echo "open_step_01_db = $&open_step_01_db"
echo "open_step_10_db = $&open_step_10_db"
echo "open_step_11_db = $&open_step_11_db"

* gate voltage of the 00 state, 50 ohm over open
let gate_ratio_00 = mag(v(out00)) / mag(v(gt00))
echo "gate_ratio_00 = $&gate_ratio_00"

* input return loss, with S11 = 2 V(IN) / V(SRC) - 1
let return_loss_00_db = -db(2 * v(in00) - 1)
let return_loss_01_db = -db(2 * v(in01) - 1)
let return_loss_10_db = -db(2 * v(in10) - 1)
let return_loss_11_db = -db(2 * v(in11) - 1)
let open_return_loss_00_db = -db(2 * v(jn00) - 1)
let open_return_loss_01_db = -db(2 * v(jn01) - 1)
let open_return_loss_10_db = -db(2 * v(jn10) - 1)
let open_return_loss_11_db = -db(2 * v(jn11) - 1)
echo "return_loss_00_db = $&return_loss_00_db"
echo "return_loss_01_db = $&return_loss_01_db"
echo "return_loss_10_db = $&return_loss_10_db"
echo "return_loss_11_db = $&return_loss_11_db"
echo "open_return_loss_00_db = $&open_return_loss_00_db"
echo "open_return_loss_01_db = $&open_return_loss_01_db"
echo "open_return_loss_10_db = $&open_return_loss_10_db"
echo "open_return_loss_11_db = $&open_return_loss_11_db"
.endc
.end
