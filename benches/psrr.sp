psrr: input-referred supply rejection at 217 Hz and 1 kHz, 15.6 dB gain
.include ../circuits/preamp.spice

* SUPPLY AND BIAS
* The gain pins sit on VDD itself, as they would behind logic on the same supply. The bias
* currents are ideal, so the ripple reaches the core only through its own supply paths.
vdd vdd 0 dc {vdd} ac 0
ibias vdd ibias 5u
itune vdd itune 0.5u

* MICROPHONE, 1 KOHM A LEG
vsp sp 0 dc {0.5*vdd} ac 0.5
vsn sn 0 dc {0.5*vdd} ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k

* DEVICE UNDER TEST, 2 PF ADC LOAD
xdut inp inn outp outn vdd vdd ibias itune vdd 0 preamp
cop outp 0 2p
con outn 0 2p

* OPERATING POINT GUESS
* The summing nodes hang on gigaohm chains, so the solver is started near the output CM.
.nodeset v(outp)={0.366*vdd} v(outn)={0.366*vdd} v(xdut.sump)={0.366*vdd} v(xdut.sumn)={0.366*vdd}

.control
* ngspice 45 returns a single point for lin 2, so three points are run and the middle one
* is left unused.

* SIGNAL GAIN
ac lin 3 217 1k
let gain = mag(v(outp) - v(outn))
let gain_217 = gain[0]
let gain_1k = gain[2]

* RIPPLE OF 10 MV ON VDD
alter vsp acmag = 0
alter vsn acmag = 0
alter vdd acmag = 10m
ac lin 3 217 1k
let ripple = mag(v(outp) - v(outn)) / 10m
let ripple_217 = ripple[0]
let ripple_1k = ripple[2]

* FIGURES
* A gain far from 15.6 dB means a wrong operating point, and a ripple of exactly zero has no
* finite rejection. Neither prints a figure.
let gain_217_db = 20*log10(ac1.gain_217)
let gain_1k_db = 20*log10(ac1.gain_1k)
echo "gain_217_db = $&gain_217_db"
echo "gain_1k_db = $&gain_1k_db"
if abs(gain_1k_db - 15.56) gt 1
  echo "psrr: gain at 1 kHz is $&gain_1k_db dB, not 15.6 dB, so no figure"
else
  if ripple_217 gt 0
    let psrr_217 = 20*log10(ac1.gain_217 / ripple_217)
    echo "psrr_217_db = $&psrr_217"
  else
    echo "psrr: no differential ripple at 217 Hz, so no figure"
  end
  if ripple_1k gt 0
    let psrr_1k = 20*log10(ac1.gain_1k / ripple_1k)
    echo "psrr_1k_db = $&psrr_1k"
  else
    echo "psrr: no differential ripple at 1 kHz, so no figure"
  end
end
.endc
.end
