* ---------------------------------------------------------------------------
* sensor.spice  MEMS pressure sensor and its excitation
* ---------------------------------------------------------------------------

* Differential sense capacitors on the rotor
* dcap is C(inp) - C(inn) in fF, positive when INP has the larger capacitance.
.subckt sensor inp inn rotor dcap=0
csense_p   rotor inp   {1p + dcap*0.5e-15}
csense_n   rotor inn   {1p - dcap*0.5e-15}
cpar_p     inp   0     2p
cpar_n     inn   0     2p
.ends sensor

* Excitation, 1.2 V square wave at 80 kHz
* The first edge (rising) is at delay; edges then alternate every 6.25 us.
* The rotor and the EXC pin see the same waveform through their own drivers.
.subckt excitation rotor exc delay=0 level=1.2 edge=5n rsource=1k
vexc       drive 0     pulse(0 {level} {delay} {edge} {edge} {6.25u - edge} 12.5u)
rrotor     drive rotor {rsource}
rpin       drive exc   {rsource}
.ends excitation

* Bench clock, 1.28 MHz with 2 ns edges through 100 ohm
* duty is the share of the period that CLK is high, between edge midpoints.
.subckt clock clk delay=0 level=1.2 duty=0.5
vclk       drive 0     pulse(0 {level} {delay} 2n 2n {duty*781.25n - 2n} 781.25n)
rclk       drive clk   100
.ends clock

* Bias reference, 5 uA sourced into IBIAS while PD is low
* The current turns off smoothly as PD crosses half the supply. A clamped
* ramp put a corner in its slope at PD = 0 V, where PD sits while converting,
* and Newton failed there whenever a decision coupled into PD.
.subckt reference vdda ibias pd iref=5u
bref       vdda  ibias i = {iref} / (1 + exp((v(pd) - v(vdda) / 2) / 20m))
.ends reference
