* ---------------------------------------------------------------------------
* benches/laser.spice    laser, bias sink and pad of the benches
* ---------------------------------------------------------------------------

* 20 ohm in parallel with 0.53 pF, in series with 1.4 V, anode on {vlaser}.
* VLSENSE reads the current in the 20 ohm resistor. A 2 mA bias sink holds
* the laser above threshold and 0.1 pF loads the cathode pad.

.subckt laser_load CATHODE ANODE VSS
RLAS   ANODE JL   20
CLAS   ANODE JL   0.53p
VLSENSE JL JS     0
VDROP  JS  CATHODE 1.4
IBSINK CATHODE VSS 2m
CPAD   CATHODE VSS 0.1p
.ends laser_load
