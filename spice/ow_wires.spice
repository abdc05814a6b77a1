* ortus-wake estimated wire loads

.subckt ow_wires vss vin rd vout vth vmid strobe fire ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7

* filter input and read bus outside the drawn array
cvin vin vss 7f
crd rd vss 5f

* follower to comparator
cvout vout vss 10f
cvth vth vss 10f
cvmid vmid vss 20f

* comparator clock and decision
cstrobe strobe vss 15f
cfire fire vss 5f

* phases from the clock generator to the drawn array
cph0 ph0 vss 10f
cph1 ph1 vss 10f
cph2 ph2 vss 10f
cph3 ph3 vss 10f
cph4 ph4 vss 10f
cph5 ph5 vss 10f
cph6 ph6 vss 10f
cph7 ph7 vss 10f
cphb0 phb0 vss 10f
cphb1 phb1 vss 10f
cphb2 phb2 vss 10f
cphb3 phb3 vss 10f
cphb4 phb4 vss 10f
cphb5 phb5 vss 10f
cphb6 phb6 vss 10f
cphb7 phb7 vss 10f
.ends
