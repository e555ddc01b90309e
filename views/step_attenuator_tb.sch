v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* step_attenuator_tb.sch    Testbench of the step attenuator symbol
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {step_attenuator in state 01: B0 high, stage 1 attenuates 4 dB} -420 -160 0 0 0.4 0.4 {}
T {50 ohm source and load. Include the cell netlists and the kit models to simulate.} -420 -120 0 0 0.3 0.3 {}
N -400 -20 -330 -20 {lab=#net1}
N -270 -20 -100 -20 {lab=RFIN}
N 100 -20 300 -20 {lab=RFOUT}
C {step_attenuator.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -20 0 0 {name=p1 lab=RFIN}
C {lab_pin.sym} -100 0 0 0 {name=p2 lab=B0}
C {lab_pin.sym} -100 20 0 0 {name=p3 lab=B1}
C {lab_pin.sym} 100 -20 0 1 {name=p4 lab=RFOUT}
C {lab_pin.sym} 0 -80 0 0 {name=p5 lab=VDD}
C {lab_pin.sym} 0 80 0 0 {name=p6 lab=VSS}
C {vsource.sym} -400 10 0 0 {name=VRF value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -400 40 0 0 {name=p7 lab=VSS}
C {res.sym} -300 -20 1 0 {name=RS value=50 footprint=1206 device=resistor m=1}
C {res.sym} 300 10 0 0 {name=RL value=50 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 300 40 0 0 {name=p8 lab=VSS}
C {vsource.sym} -400 200 0 0 {name=VDD value=1.8 savecurrent=false}
C {lab_pin.sym} -400 170 0 0 {name=p9 lab=VDD}
C {lab_pin.sym} -400 230 0 0 {name=p10 lab=VSS}
C {vsource.sym} -280 200 0 0 {name=VB0 value=1.8 savecurrent=false}
C {lab_pin.sym} -280 170 0 0 {name=p11 lab=B0}
C {lab_pin.sym} -280 230 0 0 {name=p12 lab=VSS}
C {vsource.sym} -160 200 0 0 {name=VB1 value=0 savecurrent=false}
C {lab_pin.sym} -160 170 0 0 {name=p13 lab=B1}
C {lab_pin.sym} -160 230 0 0 {name=p14 lab=VSS}
C {vsource.sym} -40 200 0 0 {name=VSS value=0 savecurrent=false}
C {lab_pin.sym} -40 170 0 0 {name=p15 lab=VSS}
C {gnd.sym} -40 230 0 0 {name=l1 lab=GND}
