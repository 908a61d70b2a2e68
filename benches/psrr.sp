psrr: input-referred supply rejection at 217 Hz and 1 kHz, codes 0 and 3
.include ../circuits/preamp.spice

* SUPPLY
* The gain pins sit on VSS or on VDD itself, as they would behind logic on the same supply.
vdd vdd 0 dc {vdd} ac 0

* BIAS MIRRORS
* IBIAS and ITUNE come from PMOS mirrors on VDD, as on the chip, so the ripple reaches the
* bias through their output conductance. The units run at about 1.2 uA per square, moderate
* inversion that leaves headroom above the pins at 1.14 V, and L = 5 um keeps the output
* conductance low. Each instance has mirrors of its own.
.subckt biasmirror out vdd vss
+ iref=5u w=20u ng=4
iref gate vss {iref}
xdiode gate gate vdd vdd sg13_lv_pmos w={w} l=5u ng={ng}
xout out gate vdd vdd sg13_lv_pmos w={w} l=5u ng={ng}
.ends biasmirror

xb0 ibias0 vdd 0 biasmirror iref=5u w=20u ng=4
xt0 itune0 vdd 0 biasmirror iref=0.5u w=2u ng=1
xb3 ibias3 vdd 0 biasmirror iref=5u w=20u ng=4
xt3 itune3 vdd 0 biasmirror iref=0.5u w=2u ng=1

* MICROPHONE, 1 KOHM A LEG FOR EACH INSTANCE
vsp sp 0 dc {0.5*vdd} ac 0.5
vsn sn 0 dc {0.5*vdd} ac 0.5 180
rsp0 sp i0p 1k
rsn0 sn i0n 1k
rsp3 sp i3p 1k
rsn3 sn i3n 1k

* INSTANCES AT CODES 0 AND 3, 2 PF ADC LOAD
x0 i0p i0n o0p o0n 0 0 ibias0 itune0 vdd 0 preamp
x3 i3p i3n o3p o3n vdd vdd ibias3 itune3 vdd 0 preamp
c0p o0p 0 2p
c0n o0n 0 2p
c3p o3p 0 2p
c3n o3n 0 2p

* OPERATING POINT GUESS
* The summing nodes hang on gigaohm chains, so the solver is started near the output CM.
.nodeset v(o0p)={0.366*vdd} v(o0n)={0.366*vdd} v(x0.sump)={0.366*vdd} v(x0.sumn)={0.366*vdd}
.nodeset v(o3p)={0.366*vdd} v(o3n)={0.366*vdd} v(x3.sump)={0.366*vdd} v(x3.sumn)={0.366*vdd}

.control
* ngspice 45 returns a single point for lin 2, so three points are run and the middle one
* is left unused.

* SIGNAL GAIN
ac lin 3 217 1k
let gain0 = mag(v(o0p) - v(o0n))
let gain3 = mag(v(o3p) - v(o3n))

* RIPPLE OF 10 MV ON VDD
alter vsp acmag = 0
alter vsn acmag = 0
alter vdd acmag = 10m
ac lin 3 217 1k
let ripple0 = mag(v(o0p) - v(o0n)) / 10m
let ripple3 = mag(v(o3p) - v(o3n)) / 10m

* FIGURES
* A gain far from its code's means a wrong operating point, and a ripple of exactly zero has
* no finite rejection. Neither gives a figure, and the worst of the two codes is printed only
* when both have one.
let failed = 0
let worst = vector(3) * 0 + 1e99
foreach code 0 3
  if $code eq 0
    let gain = ac1.gain0
    let ripple = ripple0
    let nominal = 0
    set label = g0
  else
    let gain = ac1.gain3
    let ripple = ripple3
    let nominal = 15.56
    set label = g15p6
  end
  let gain_db = 20*log10(gain)
  let gain_217 = gain_db[0]
  let gain_1k = gain_db[2]
  echo "gain_217_{$label}_db = $&gain_217"
  echo "gain_1k_{$label}_db = $&gain_1k"
  if abs(gain_1k - nominal) gt 1
    echo "psrr: gain at 1 kHz at {$label} is $&gain_1k dB, not $&nominal dB, so no figure"
    let failed = 1
  else
    foreach point 0 2
      set freq = 217
      if $point eq 2
        set freq = "1k"
      end
      let level = ripple[$point]
      if level gt 0
        let rejection = 20*log10(gain[$point] / level)
        echo "psrr_{$freq}_{$label}_db = $&rejection"
        let least = worst[$point]
        if rejection lt least
          let worst[$point] = rejection
        end
      else
        echo "psrr: no differential ripple at {$freq} Hz at {$label}, so no figure"
        let failed = 1
      end
    end
  end
end
if failed eq 0
  let worst_217 = worst[0]
  let worst_1k = worst[2]
  echo "psrr_217_db = $&worst_217"
  echo "psrr_1k_db = $&worst_1k"
end
.endc
.end
