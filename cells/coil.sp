.subckt coil p1 p2 s1 s2 ct_p ct_s sub lp=0.8n ls=0.8n kc=0.7 fq=6.4g cox=16f
* series loss of each winding sets its q to coil_q at fq
.param rp={6.2831853*fq*lp/coil_q}
.param rs={6.2831853*fq*ls/coil_q}

* drain winding, two halves about its centre tap
lpa p1 npa {lp/2}
rpa npa ct_p {rp/2}
lpb ct_p npb {lp/2}
rpb npb p2 {rp/2}

* gate winding
lsa s1 nsa {ls/2}
rsa nsa ct_s {rs/2}
lsb ct_s nsb {ls/2}
rsb nsb s2 {rs/2}

* halves couple pairwise, so kc holds for the differential mode
kca lpa lsa {kc}
kcb lpb lsb {kc}

* oxide capacitance to substrate, half at each end
cp1 p1 sub {cox/2}
cp2 p2 sub {cox/2}
cs1 s1 sub {cox/2}
cs2 s2 sub {cox/2}
.ends coil
