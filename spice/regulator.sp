.subckt regulator vctl ibias vreg vsense vready vdd vss

* junctions from the layout rules: nfin fin pitches of 27 nm by the 34 nm gate spacing, perimeter less the gate edge

* error amplifier
* vsense is the feedback input, tied to vreg at the ring's rail
Ntail tail ibias vss vss nmos_lvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ twice the bias branch, about 12 uA
Ninctl amp vctl tail vss nmos_lvt l=40n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=5e-07 pdej=5e-07 $ lvt lowers the tail, so the output can swing down; long for output resistance
Ninreg load vsense tail vss nmos_lvt l=40n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=5e-07 pdej=5e-07 $ matches the vctl input
Nloaddiode load load vdd vdd pmos_lvt l=40n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=9.32e-07 pdej=9.32e-07 $ wide and subthreshold so the inputs stay saturated at vctl 0.62 V
Nloadmirror amp load vdd vdd pmos_lvt l=40n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=9.32e-07 pdej=9.32e-07 $ matches the load diode
rgain amp load {400k*res_scale}

* lag compensation
* The output capacitor sets the dominant pole. Above the zero of rzero and clag the amplifier's
* gain falls to its gm times rzero, which keeps the crossover well below the gate pole, while
* rgain sets the dc gain that holds vreg to vctl.
rzero amp lag {13k*res_scale}
clag lag vdd {1.2p*cap_scale}

* gain stage and pass mirror
Nstage mirror amp vdd vdd pmos_lvt l=40n nfin=36 asej=3.3e-14 adej=3.3e-14 psej=1.04e-06 pdej=1.04e-06 $ at balance copies one bleed branch plus the mirror input at mid load
Nbleed mirror ibias vss vss nmos_lvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ one bias branch off the gain-stage current, so the stage current barely moves with load and its hot off current never reaches the pass device
Nmirrordiode mirror mirror vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ mirror input, kept above the bleed's saturation voltage at 0.1 mA when hot
Nmirror gate mirror vss vss nmos_lvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ four times the mirror input into the gate diode
Ngatediode gate gate gsource vdd pmos_lvt l=20n nfin=50 asej=4.59e-14 adej=4.59e-14 psej=1.42e-06 pdej=1.42e-06 $ pass ratio 32, so the gate pole sits near 300 MHz at 0.1 mA and rises with the load
rgsource vdd gsource {2k*res_scale} $ caps the diode current when the amplifier pulls the gate down, so the mirror reaches dropout
Npass vreg gate vdd vdd pmos_lvt l=20n nfin=1600 asej=1.47e-12 adej=1.47e-12 psej=4.33e-05 pdej=4.33e-05 $ under 45 mV dropout at 3 mA, ss 125 C

* decoupling
rdecouple vreg decouple {0.2*res_scale} $ series resistance of the spread decoupling array
cdecouple decouple vss {200p*cap_scale}

* ready comparator
* copies of both pair currents are compared at ready_sense, so the trip does not depend on how
* far a pair output can fall at a high input level, and a starved pair reads as not ready
Nreadytail ready_tail ibias vss vss nmos_lvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ one bias branch
Nreadyctl ready_diode vctl ready_tail vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ a quarter of the vreg side
Nreadyreg ready_regdiode vsense ready_tail vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ skewed against the vctl side
Nreadyload ready_diode ready_diode vdd vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ subthreshold load for headroom at vctl 0.67 V
Nreadyregload ready_regdiode ready_regdiode vdd vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ matches the vctl side load
Nreadycopy ready_sense ready_diode vdd vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ matches the load diode
Nreadyregcopy ready_sink ready_regdiode vdd vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ matches the load diode
Nreadysinkdiode ready_sink ready_sink vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nreadysink ready_sense ready_sink vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ half the vreg side, so a starved pair leaves ready_sense high and the trip sits about 30 mV below vctl
Nreadyinvn vready ready_sense vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nreadyinvp vready ready_sense vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07

cw_tail tail vss {0.15f*wire_scale*cap_scale}
cw_amp amp vss {0.15f*wire_scale*cap_scale}
cw_load load vss {0.15f*wire_scale*cap_scale}
cw_mirror mirror vss {0.15f*wire_scale*cap_scale}
cw_gate gate vss {0.15f*wire_scale*cap_scale}
cw_gsource gsource vss {0.15f*wire_scale*cap_scale}
cw_lag lag vss {0.15f*wire_scale*cap_scale}
cw_ready_tail ready_tail vss {0.15f*wire_scale*cap_scale}
cw_ready_diode ready_diode vss {0.15f*wire_scale*cap_scale}
cw_ready_regdiode ready_regdiode vss {0.15f*wire_scale*cap_scale}
cw_ready_sense ready_sense vss {0.15f*wire_scale*cap_scale}
cw_ready_sink ready_sink vss {0.15f*wire_scale*cap_scale}
.ends
