* Bench current, source impedance and loads around the macro

.param vcm=0.9

* BIAS
* The bench current comes from its own source, so i(vdda) is the pin's current alone.
iibias 0 ibias 5u

* SOURCE IMPEDANCE
rsp sp inp 1k
rsn sn inn 1k

* LOADS
clp outp 0 1p
cln outn 0 1p
