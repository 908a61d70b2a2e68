.subckt preamp_baseline inp inn outp outn g0 g1 ibias vdd vss

* INPUT CAPACITORS
xcinp1 sump inn cap_cmim w=40.8u l=40.8u   ; 12 Cu, bottom plate on the source
xcinp2 sump inn cap_cmim w=40.8u l=40.8u
xcinp3 sump inn cap_cmim w=40.8u l=40.8u
xcinp4 sump inn cap_cmim w=40.8u l=40.8u
xcinp5 sump inn cap_cmim w=40.8u l=40.8u
xcinp6 sump inn cap_cmim w=40.8u l=40.8u
xcinp7 sump inn cap_cmim w=40.8u l=40.8u
xcinp8 sump inn cap_cmim w=40.8u l=40.8u
xcinp9 sump inn cap_cmim w=40.8u l=40.8u
xcinp10 sump inn cap_cmim w=40.8u l=40.8u
xcinp11 sump inn cap_cmim w=40.8u l=40.8u
xcinp12 sump inn cap_cmim w=40.8u l=40.8u
xcinn1 sumn inp cap_cmim w=40.8u l=40.8u
xcinn2 sumn inp cap_cmim w=40.8u l=40.8u
xcinn3 sumn inp cap_cmim w=40.8u l=40.8u
xcinn4 sumn inp cap_cmim w=40.8u l=40.8u
xcinn5 sumn inp cap_cmim w=40.8u l=40.8u
xcinn6 sumn inp cap_cmim w=40.8u l=40.8u
xcinn7 sumn inp cap_cmim w=40.8u l=40.8u
xcinn8 sumn inp cap_cmim w=40.8u l=40.8u
xcinn9 sumn inp cap_cmim w=40.8u l=40.8u
xcinn10 sumn inp cap_cmim w=40.8u l=40.8u
xcinn11 sumn inp cap_cmim w=40.8u l=40.8u
xcinn12 sumn inp cap_cmim w=40.8u l=40.8u
xwinp inp vss cparasitic c=240f   ; bottom plates, 20 fF a unit
xwinn inn vss cparasitic c=240f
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
