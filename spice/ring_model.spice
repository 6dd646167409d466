* behavioural ring and feedback divider for the settling run
* supply current and frequency are polynomials in the ring supply voltage, fitted to the
* transistor ring at the same corner and band; fb is the divided phase against an ideal
* 25 MHz reference, so the integrator holds only the small phase difference and keeps its accuracy

.subckt ring_model vdd vss ring_supply fb start
+ n=32 fref=25e6 phi0=0 tdiv=0 csup=1p
+ i0=0 i1=0 i2=0 f0=0 f1=0 f2=0 vlow=0 vhigh=1.8

* supply load
bload ring_supply vss i = max({i0} + {i1}*min(max(v(ring_supply),{vlow}),{vhigh})
+ + {i2}*min(max(v(ring_supply),{vlow}),{vhigh})^2, 0) * min(max(v(ring_supply)/{vlow}, 0), 1)
csupply ring_supply vss {csup}

* feedback phase against the reference, in reference cycles
bphase 0 phase i = v(start) * (max({f0} + {f1}*min(max(v(ring_supply),{vlow}),{vhigh})
+ + {f2}*min(max(v(ring_supply),{vlow}),{vhigh})^2, 0) / {n} - {fref})
cphase phase 0 1
rphase phase 0 1e15

* feedback edge, about 40 ps wide
bfb fb vss v = v(vdd) * 0.5 * (1 + tanh(300 * sin(2*pi*({fref}*(time - {tdiv}) + v(phase) + {phi0}))))

.ends ring_model
