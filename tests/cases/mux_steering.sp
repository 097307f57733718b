* atest_mux steering with a sense current on SNS
* TEST toggles through a kit buffer's edge. SNS carries 400 uA into a sink,
* so it falls toward ground at once if both paths are ever open.
.param vdd=1.8
VDD    vdd   0   {vdd}
VTEST  test  0   pwl(0 0  5n 0  5.1n {vdd}  15n {vdd}  15.1n 0)
VAT    atest 0   1.5
ISNS   sns   0   400u
XMUX   vdd 0 test sns atest atest_mux
.control
set num_threads=1
tran 5p 25n
meas tran sns_min min v(sns) from=1n to=25n
meas tran sns_test avg v(sns) from=12n to=14n
meas tran sns_normal avg v(sns) from=22n to=24n
let drop = v(atest) - v(sns)
meas tran drop_test avg drop from=12n to=14n
let ron = drop_test / 400u
echo "mux sns_min = $&sns_min"
echo "mux sns_test = $&sns_test"
echo "mux sns_normal = $&sns_normal"
echo "mux ron_ohm = $&ron"
.endc
.end
