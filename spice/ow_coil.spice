* LF coil model (bench part)

* Series R and L from the EMF node, C across the output; Q at fc is set by r.
.subckt ow_coil emf hot cold fc=90k q=10 inductance=7.2m
lcoil emf mid {inductance}
rcoil mid hot {2*3.14159265358979*fc*inductance/q}
ctune hot cold {1/((2*3.14159265358979*fc)**2*inductance)}
.ends
