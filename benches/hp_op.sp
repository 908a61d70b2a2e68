hp_op: operating point of the high-pass deck's circuit, for its nodeset guesses
.include hp.inc

* OPERATING POINT GUESS
.nodeset v(o0p)={0.366*vdd} v(o0n)={0.366*vdd} v(x0.sump)={0.366*vdd} v(x0.sumn)={0.366*vdd}
.nodeset v(o1p)={0.366*vdd} v(o1n)={0.366*vdd} v(x1.sump)={0.366*vdd} v(x1.sumn)={0.366*vdd}
.nodeset v(o2p)={0.366*vdd} v(o2n)={0.366*vdd} v(x2.sump)={0.366*vdd} v(x2.sumn)={0.366*vdd}
.nodeset v(o3p)={0.366*vdd} v(o3n)={0.366*vdd} v(x3.sump)={0.366*vdd} v(x3.sumn)={0.366*vdd}
.nodeset v(o4p)={0.366*vdd} v(o4n)={0.366*vdd} v(x4.sump)={0.366*vdd} v(x4.sumn)={0.366*vdd}

.control
op
set filetype=ascii
write hp_op.raw all
.endc
.end
