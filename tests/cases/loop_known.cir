* known two-pole loop for the loop bench's measurement
* DC loop gain 100, poles at 1 MHz and 100 MHz, negative feedback.
G1     0   n1    bufin 0  1m
R1     n1  0     100k
C1     n1  0     1.5915p
G2     x   0     n1    0  1m
R2     x   0     1k
C2     x   0     1.5915p
VINJ   bufin x  dc 0 ac 1
IINJ   0     x  dc 0 ac 0
