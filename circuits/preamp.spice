.subckt core inp inm outp outn ibias vdd vss
* Each booster drives the cascode gate of its own side. ota_boost opens that loop at the
* cascode gate, so it keeps a copy of this hookup with the gates brought out.
xota inp inm outp outn cmfb ibias vdd vss boostp boostn boostp boostn ota
xcmfb outp outn cmfb ibias vdd vss cmfb
.ends core

* The tracking and the baseline top levels share one amplifier, so they differ only in
* their pseudo-resistors.
.subckt amplifier inp inn outp outn sump sumn g0 g1 g0b g1b ibias vdd vss

* INPUT CAPACITORS
xcinp1 sump inn cap_cmim w=70.65u l=70.65u   ; 12 Cu, bottom plate on the source
xcinp2 sump inn cap_cmim w=70.65u l=70.65u
xcinp3 sump inn cap_cmim w=70.65u l=70.65u
xcinp4 sump inn cap_cmim w=70.65u l=70.65u
xcinp5 sump inn cap_cmim w=70.65u l=70.65u
xcinp6 sump inn cap_cmim w=70.65u l=70.65u
xcinp7 sump inn cap_cmim w=70.65u l=70.65u
xcinp8 sump inn cap_cmim w=70.65u l=70.65u
xcinp9 sump inn cap_cmim w=70.65u l=70.65u
xcinp10 sump inn cap_cmim w=70.65u l=70.65u
xcinp11 sump inn cap_cmim w=70.65u l=70.65u
xcinp12 sump inn cap_cmim w=70.65u l=70.65u
xcinn1 sumn inp cap_cmim w=70.65u l=70.65u
xcinn2 sumn inp cap_cmim w=70.65u l=70.65u
xcinn3 sumn inp cap_cmim w=70.65u l=70.65u
xcinn4 sumn inp cap_cmim w=70.65u l=70.65u
xcinn5 sumn inp cap_cmim w=70.65u l=70.65u
xcinn6 sumn inp cap_cmim w=70.65u l=70.65u
xcinn7 sumn inp cap_cmim w=70.65u l=70.65u
xcinn8 sumn inp cap_cmim w=70.65u l=70.65u
xcinn9 sumn inp cap_cmim w=70.65u l=70.65u
xcinn10 sumn inp cap_cmim w=70.65u l=70.65u
xcinn11 sumn inp cap_cmim w=70.65u l=70.65u
xcinn12 sumn inp cap_cmim w=70.65u l=70.65u
xwinp inp vss cparasitic c=720f   ; bottom plates, 60 fF a unit
xwinn inn vss cparasitic c=720f
xwsump sump vss cparasitic c=60f   ; top plates and routing
xwsumn sumn vss cparasitic c=60f
xwoutp outp vss cparasitic c=50f
xwoutn outn vss cparasitic c=50f

* AMPLIFIER
xcore sumn sump outp outn ibias vdd vss core   ; INP reaches sumn, so OUTP follows INP
xbank outp outn sump sumn g0 g1 g0b g1b g0b vss g1b vss vdd vss capbank   ; direct mode
.ends amplifier

.subckt preamp inp inn outp outn g0 g1 ibias itune vdd vss
xamp inp inn outp outn sump sumn g0 g1 g0b g1b ibias vdd vss amplifier
xpr outp outn sump sumn g0 g0b g1 g1b itune vdd vss prtrack
.ends preamp

.subckt preamp_baseline inp inn outp outn g0 g1 ibias vdd vss
xamp inp inn outp outn sump sumn g0 g1 g0b g1b ibias vdd vss amplifier
xpr outp outn sump sumn vdd vss pr_baseline
.ends preamp_baseline
