.subckt preamp_baseline inp inn outp outn g0 g1 ibias vdd vss

* INPUT CAPACITORS
xcinp1 sump inn cap_cmim w=57.7u l=57.7u   ; 12 Cu, bottom plate on the source
xcinp2 sump inn cap_cmim w=57.7u l=57.7u
xcinp3 sump inn cap_cmim w=57.7u l=57.7u
xcinp4 sump inn cap_cmim w=57.7u l=57.7u
xcinp5 sump inn cap_cmim w=57.7u l=57.7u
xcinp6 sump inn cap_cmim w=57.7u l=57.7u
xcinp7 sump inn cap_cmim w=57.7u l=57.7u
xcinp8 sump inn cap_cmim w=57.7u l=57.7u
xcinp9 sump inn cap_cmim w=57.7u l=57.7u
xcinp10 sump inn cap_cmim w=57.7u l=57.7u
xcinp11 sump inn cap_cmim w=57.7u l=57.7u
xcinp12 sump inn cap_cmim w=57.7u l=57.7u
xcinn1 sumn inp cap_cmim w=57.7u l=57.7u
xcinn2 sumn inp cap_cmim w=57.7u l=57.7u
xcinn3 sumn inp cap_cmim w=57.7u l=57.7u
xcinn4 sumn inp cap_cmim w=57.7u l=57.7u
xcinn5 sumn inp cap_cmim w=57.7u l=57.7u
xcinn6 sumn inp cap_cmim w=57.7u l=57.7u
xcinn7 sumn inp cap_cmim w=57.7u l=57.7u
xcinn8 sumn inp cap_cmim w=57.7u l=57.7u
xcinn9 sumn inp cap_cmim w=57.7u l=57.7u
xcinn10 sumn inp cap_cmim w=57.7u l=57.7u
xcinn11 sumn inp cap_cmim w=57.7u l=57.7u
xcinn12 sumn inp cap_cmim w=57.7u l=57.7u
xwinp inp vss cparasitic c=480f   ; bottom plates, 40 fF a unit
xwinn inn vss cparasitic c=480f
xwsump sump vss cparasitic c=60f   ; top plates and routing
xwsumn sumn vss cparasitic c=60f
xwoutp outp vss cparasitic c=50f
xwoutn outn vss cparasitic c=50f

* AMPLIFIER
xota sumn sump outp outn cmfb ibias vdd vss ota   ; INP reaches sumn, so OUTP follows INP
xcmfb outp outn cmfb ibias vdd vss cmfb
xbank outp outn sump sumn g0 g1 g0b g1b vdd vss capbank
xpr outp outn sump sumn vdd vss pr_baseline

.ends preamp_baseline
