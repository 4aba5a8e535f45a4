* ------------------------------------------------------------------------
* resistor_filter.spice    hpf1 of ideal capacitors and resistor switches
* ------------------------------------------------------------------------
* The nets and crossing are those of the drawn filter. Each switch is a
* noisy resistor of its phase in series with a noiseless conductance that
* its clock turns on, so that a closed switch has the thermal noise of its
* resistance and an open one none. The OTA hpf1_ota comes from a fixture
* of its own.

.param fixture_cs   = 4p
.param fixture_ci   = 8p
.param fixture_cr   = 16p
.param fixture_ron1 = 200
.param fixture_ron2 = 200

.func closed(clock) {1/(1 + exp(-(clock - 0.9)/0.02)) + 1e-12}
.func gate(a, b, clock) {(a - b)*closed(clock)*1e3}

.subckt hpf1 inp inn outp outn refp refn vcm vcmi ibias ck1 ck1d ck2 ck2d
+ ck1b ck1db ck2b ck2db ck2p ck2n ck2pb ck2nb vdd vss
xota  sump sumn outp outn vcm ibias ck1 ck1b ck2 ck2b vdd vss hpf1_ota

* p half: input inp, output outp, summing node sumn
cip   sumn  outp  {fixture_ci}
csp   topp  csp   {fixture_cs}
crp   topp  crp   {fixture_cr}
b1p   topp  s1p   i = 'gate(v(topp), v(s1p), v(ck1))'
r1p   s1p   vcmi  {fixture_ron1}
b2p   topp  s2p   i = 'gate(v(topp), v(s2p), v(ck2))'
r2p   s2p   sumn  {fixture_ron2}
b3p   csp   s3p   i = 'gate(v(csp), v(s3p), v(ck1d))'
r3p   s3p   inp   {fixture_ron1}
b4p   csp   s4p   i = 'gate(v(csp), v(s4p), v(ck2p))'
r4p   s4p   refp  {fixture_ron2}
b5p   csp   s5p   i = 'gate(v(csp), v(s5p), v(ck2n))'
r5p   s5p   refn  {fixture_ron2}
b6p   crp   s6p   i = 'gate(v(crp), v(s6p), v(ck1d))'
r6p   s6p   outn  {fixture_ron1}
b7p   crp   s7p   i = 'gate(v(crp), v(s7p), v(ck2d))'
r7p   s7p   vcm   {fixture_ron2}

* n half: input inn, output outn, summing node sump
cin   sump  outn  {fixture_ci}
csn   topn  csn   {fixture_cs}
crn   topn  crn   {fixture_cr}
b1n   topn  s1n   i = 'gate(v(topn), v(s1n), v(ck1))'
r1n   s1n   vcmi  {fixture_ron1}
b2n   topn  s2n   i = 'gate(v(topn), v(s2n), v(ck2))'
r2n   s2n   sump  {fixture_ron2}
b3n   csn   s3n   i = 'gate(v(csn), v(s3n), v(ck1d))'
r3n   s3n   inn   {fixture_ron1}
b4n   csn   s4n   i = 'gate(v(csn), v(s4n), v(ck2p))'
r4n   s4n   refn  {fixture_ron2}
b5n   csn   s5n   i = 'gate(v(csn), v(s5n), v(ck2n))'
r5n   s5n   refp  {fixture_ron2}
b6n   crn   s6n   i = 'gate(v(crn), v(s6n), v(ck1d))'
r6n   s6n   outp  {fixture_ron1}
b7n   crn   s7n   i = 'gate(v(crn), v(s7n), v(ck2d))'
r7n   s7n   vcm   {fixture_ron2}
.ends
