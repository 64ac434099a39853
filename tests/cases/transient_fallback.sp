* Operating point found only by ngspice's transient fallback
* Newton iteration, gmin stepping and source stepping are all switched off.
.option noopiter gminsteps=0 srcsteps=0
vsupply supply 0 100
rseries supply anode 1
dupper anode middle diode
dlower middle 0 diode
.model diode d is=1e-16
.control
op
print v(anode)
.endc
.end
