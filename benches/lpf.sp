loop filter element values
.include ../cells/lpf.sp
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* three copies, each driven at one node with the other two held by sources
xin a1 a2 a3 0 lpf
va1 a1 0 dc 0.6 ac 1
va2 a2 0 dc 0.5 ac 0
va3 a3 0 dc 0.6 ac 0

xc1 b1 b2 b3 0 lpf
vb1 b1 0 dc 0.6 ac 0
vb2 b2 0 dc 0.6 ac 1
vb3 b3 0 dc 0.5 ac 0

xvt c1 c2 c3 0 lpf
vc1 c1 0 dc 0.6 ac 0
vc2 c2 0 dc 0.6 ac 0
vc3 c3 0 dc 0.6 ac 1

.control
set num_threads=1
op
let r1_kohm = 0.1 / abs(i(va2)) / 1e3
let r3_kohm = 0.1 / abs(i(vb3)) / 1e3
print r1_kohm r3_kohm
ac lin 1 1meg 1meg
let c2_pf = abs(imag(i(va1))) / (2*pi*1e6) / 1e-12
let c1_pf = abs(imag(i(vb2))) / (2*pi*1e6) / 1e-12
let c3_pf = abs(imag(i(vc3))) / (2*pi*1e6) / 1e-12
let zero_mhz = 1 / (2*pi*op1.r1_kohm*1e3*c1_pf*1e-12) / 1e6
print c1_pf c2_pf c3_pf zero_mhz
* cpu and wall minutes of this run
shell sh $ROOT/benches/usage.sh
.endc
.end
