* ---------------------------------------------------------------------------
* benches/laser.spice    laser, bias sink and pad of the benches
* ---------------------------------------------------------------------------

* 20 ohm in parallel with 0.53 pF, in series with 1.4 V, anode on {vlaser}.
* VLSENSE is in series with the 20 ohm resistor alone, so it reads the
* resistor's current without the junction capacitance's. A 2 mA bias sink
* holds the laser above threshold and 0.1 pF loads the cathode pad.

.subckt laser_load CATHODE ANODE VSS
RLAS    ANODE JR   20
VLSENSE JR    JL   0
CLAS    ANODE JL   0.53p
VDROP   JL    CATHODE 1.4
IBSINK  CATHODE VSS 2m
CPAD    CATHODE VSS 0.1p
.ends laser_load
