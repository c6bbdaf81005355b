* ORADET bench package
* 2 nH and 0.05 ohm bond and package into 100 pF on the real rail, 430 pF
* of decap and a 200 ohm DC load on the gated domain, VSS at bench ground.

.subckt oradet_package vsrc VDD VDDV VSSV VSS
* bond wire and package
Rpkg vsrc pkg 0.05
Lpkg pkg VDD 2n

* real rail
Crail VDD VSS 100p

* gated domain
Cdecap VDDV VSSV 430p
Rload VDDV VSSV 200
.ends oradet_package
