ota common-mode loop, lightest and heaviest load

* CODE 3, 15.6 DB
vdda vdda 0 {vdd}
iba vdda ba 5u
xa_ota inpa inma outpa outna cma_pin ba vdda 0 bpa bna bpa bna ota
xa_cmfb outpa outna cma ba vdda 0 cmfb
cfpa outpa inma 5p
cfna outna inpa 5p
rfpa outpa inma 800meg
rfna outna inpa 800meg
cinpa inpa srcpa 30p
cinma inma srcma 30p
vsrcpa srcpa 0 dc 0 ac 0
vsrcma srcma 0 dc 0 ac 0
cadcpa outpa 0 2p
cadcna outna 0 2p
vbra cma_pin cma dc 0 ac 0
ibra 0 cma_pin dc 0 ac 0
istpa 0 outpa dc 0 pulse(0 0.2u 5u 10n 10n 1 2)
istna 0 outna dc 0 pulse(0 0.2u 5u 10n 10n 1 2)

* CODE 0, 0 DB
vddb vddb 0 {vdd}
ibb vddb bb 5u
xb_ota inpb inmb outpb outnb cmb_pin bb vddb 0 bpb bnb bpb bnb ota
xb_cmfb outpb outnb cmb bb vddb 0 cmfb
cfpb outpb inmb 30p
cfnb outnb inpb 30p
rfpb outpb inmb 133meg
rfnb outnb inpb 133meg
cinpb inpb 0 30p
cinmb inmb 0 30p
cadcpb outpb 0 2p
cadcnb outnb 0 2p
vbrb cmb_pin cmb dc 0 ac 0
ibrb 0 cmb_pin dc 0 ac 0
istpb 0 outpb dc 0 pulse(0 0.2u 5u 10n 10n 1 2)
istnb 0 outnb dc 0 pulse(0 0.2u 5u 10n 10n 1 2)

.control
op
let vcma = (v(outpa) + v(outna))/2
let vcmb = (v(outpb) + v(outnb))/2
let vcm = vcma
if abs(vcmb - 0.45) > abs(vcma - 0.45)
  let vcm = vcmb
end
echo "vcm_out_g15p6_v = $&vcma"
echo "vcm_out_g0_v = $&vcmb"
echo "vcm_out_v = $&vcm"

* VOLTAGE INJECTION
alter @vbra[acmag] = 1
alter @vbrb[acmag] = 1
ac dec 20 1k 1g
let tva = -v(cma)/v(cma_pin)
let tvb = -v(cmb)/v(cmb_pin)

* CURRENT INJECTION
alter @vbra[acmag] = 0
alter @vbrb[acmag] = 0
alter @ibra[acmag] = 1
alter @ibrb[acmag] = 1
ac dec 20 1k 1g
let tia = i(vbra)/(1 - i(vbra))
let tib = i(vbrb)/(1 - i(vbrb))
let tvap = ac1.tva
let tvbp = ac1.tvb
let ta = (tvap*tia - 1)/(tvap + tia + 2)
let tb = (tvbp*tib - 1)/(tvbp + tib + 2)
let tadb = db(ta)
let tbdb = db(tb)
let taph = 180/pi*cph(ta)
let tbph = 180/pi*cph(tb)
meas ac cm_ugf_g15p6_hz when tadb=0
meas ac cm_ugf_g0_hz when tbdb=0
meas ac pha find taph at=cm_ugf_g15p6_hz
meas ac phb find tbph at=cm_ugf_g0_hz
let pma = 180 + pha
let pmb = 180 + phb
echo "cm_pm_g15p6_deg = $&pma"
echo "cm_pm_g0_deg = $&pmb"

* CLOSED-LOOP BANDWIDTH AT 15.6 DB
alter @ibra[acmag] = 0
alter @ibrb[acmag] = 0
alter @vsrcpa[acmag] = 0.5
alter @vsrcma[acmag] = 0.5
alter @vsrcma[acphase] = 180
ac dec 20 1k 100meg
let gdiff = v(outpa) - v(outna)
let gdb = db(gdiff)
meas ac g1k find gdb at=1k
let g3 = g1k - 3
meas ac bw_g15p6_hz when gdb=g3 fall=1

* CURRENT STEP
save outpa outna outpb outnb
tran 5n 30u
let cmsa = (v(outpa) + v(outna))/2
let cmsb = (v(outpb) + v(outnb))/2
meas tran a0 avg cmsa from=4u to=5u
meas tran a1 avg cmsa from=29u to=30u
meas tran apk max cmsa from=5u to=30u
meas tran b0 avg cmsb from=4u to=5u
meas tran b1 avg cmsb from=29u to=30u
meas tran bpk max cmsb from=5u to=30u
let osa = 100*(apk - a1)/(a1 - a0)
let osb = 100*(bpk - b1)/(b1 - b0)
let os = osa
if osb > osa
  let os = osb
end

* SENSE NETWORK TAIL
* The slow recovery of the sense divider shows as the level 2 us after the
* step above the settled one.
meas tran atl find cmsa at=7u
meas tran btl find cmsb at=7u
let tla = 100*(atl - a1)/(a1 - a0)
let tlb = 100*(btl - b1)/(b1 - b0)
let tl = tla
if tlb > tla
  let tl = tlb
end

let stepa = (a1 - a0)*1e3
let stepb = (b1 - b0)*1e3
echo "cm_step_g15p6_mv = $&stepa"
echo "cm_step_g0_mv = $&stepb"
echo "cm_overshoot_g15p6_pct = $&osa"
echo "cm_overshoot_g0_pct = $&osb"
echo "cm_overshoot_pct = $&os"
echo "cm_tail_g15p6_pct = $&tla"
echo "cm_tail_g0_pct = $&tlb"
echo "cm_tail_pct = $&tl"
.endc

.end
