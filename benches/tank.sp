transformer-coupled tank, modes and q gain
.include ../cells/coil.sp
.lib cornerCAP.lib cap_typ
.param coil_q=11
.param kc=0.7
.csparam kref={kc}

* coupled tank, equal capacitance on both windings
xcoupled p1 p2 s1 s2 0 0 0 coil kc={kc}
xcp p1 p2 cap_cmim w=18u l=16.6u
xcs s1 s2 cap_cmim w=18u l=16.6u
ip p2 p1 dc 0 ac 1

* single tank for w0, gate winding left open
xalone a1 a2 b1 b2 0 0 0 coil kc={kc}
xca a1 a2 cap_cmim w=18u l=16.6u
ia a2 a1 dc 0 ac 1

* single tank scaled by 1+k, so it rings at the lower mode
xsingle c1 c2 d1 d2 0 0 0 coil kc={kc}
xcc c1 c2 cap_cmim w=18u l={16.6u*(1+kc)}
ic c2 c1 dc 0 ac 1

.control
set num_threads=1
ac lin 20001 3g 30g
let zc = v(p1)-v(p2)
let za = v(a1)-v(a2)
let zs = v(c1)-v(c2)
let magc = mag(zc)
let maga = mag(za)
let mags = mag(zs)
let phc = cph(zc)
let phs = cph(zs)
meas ac f0 when vp(za)=0 cross=1
meas ac f_low_peak max magc from=3g to=7.8g
meas ac f_low when phc=0 cross=1
meas ac f_high when phc=0 cross=last
meas ac f_single when phs=0 cross=1
let wlow = 2*pi*f_low
let wsingle = 2*pi*f_single
let slopec = deriv(phc)
let slopes = deriv(phs)
meas ac dphc find slopec at=f_low
meas ac dphs find slopes at=f_single
let q_coupled = abs(f_low*dphc/2)
let q_single = abs(f_single*dphs/2)
let mode_low_error_pct = 100*abs(f_low/(f0/sqrt(1+kref))-1)
let mode_high_error_pct = 100*abs(f_high/(f0/sqrt(1-kref))-1)
let q_gain = q_coupled/q_single
let q_gain_error_pct = 100*abs(q_gain/(1+kref)-1)
print f_low f_high f_single q_coupled q_single q_gain
print mode_low_error_pct mode_high_error_pct q_gain_error_pct
* cpu and wall minutes of this run
shell sh $ROOT/benches/usage.sh
.endc
.end
