ota open loop, loop gain, noise and distortion at the 0 dB load
.include ../circuits/preamp.spice

* OPEN LOOP
* The inputs follow the opposite outputs below 1 nHz only, through buffers that also take the gate leakage.
vddo vddo 0 {vdd}
ibo vddo bo 5u
xo inpo inmo outpo outno bo vddo 0 core
rlpp outno fbop 1g
rlpm outpo fbom 1g
clpp fbop 0 1
clpm fbom 0 1
ebufp bufp 0 fbop 0 1
ebufm bufm 0 fbom 0 1
vsigp inpo bufp dc 0 ac 0.5 sin(0 1u 1k)
vsigm inmo bufm dc 0 ac 0.5 180 sin(0 -1u 1k)
clp outpo 0 17.5p
cln outno 0 17.5p

* INPUTS ON 30 PF
* Gate current noise of the pair shows only with the inputs floating on Cin, so
* the DC paths here are noiseless 800 MOhm resistors from the same slow buffers.
vddn vddn 0 {vdd}
ibn vddn bn 5u
xn inpn inmn outpn outnn bn vddn 0 core
rlnp outnn fbnp 1g
rlnm outpn fbnm 1g
clnp fbnp 0 1
clnm fbnm 0 1
ebufnp bufnp 0 fbnp 0 1
ebufnm bufnm 0 fbnm 0 1
rhnp inpn bufnp 800meg noisy=0
rhnm inmn bufnm 800meg noisy=0
cinnp inpn sign 30p
cinnm inmn 0 30p
vsign sign 0 dc 0 ac 1
clnp2 outpn 0 17.5p
clnn2 outnn 0 17.5p

* LOOP AT 0 DB
vddl vddl 0 {vdd}
ibl vddl bl 5u
xl inpl inml outpl outnl bl vddl 0 core
cfp outpl fbm 30p
cfn outnl fbp 30p
rfp outpl fbm 133meg
rfn outnl fbp 133meg
cinp fbp 0 30p
cinm fbm 0 30p
cadcp outpl 0 2p
cadcn outnl 0 2p

* LOOP BREAKS
vbrp inpl fbp dc 0 ac 0
vbrm inml fbm dc 0 ac 0
ibrp 0 inpl dc 0 ac 0
ibrm 0 inml dc 0 ac 0

.control
* OPERATING POINT
op
let vcm = (v(outpo) + v(outno))/2
let idd = -i(vddo)*1e6
let verr = (vcm - v(xo.xcmfb.vref))*1e3
let vdsink = v(xo.xota.foldp)
let vdcasc = vcm - v(xo.xota.foldp)
let vsdtop = v(vddo) - v(xo.xota.srcp)
let vsdtail = v(vddo) - v(xo.xota.tail)
let vsgin = v(xo.xota.tail) - v(inmo)
let vsddrain = v(xo.xota.tail) - v(xo.xota.dpp)
let vgdin = v(inmo) - v(xo.xota.dpp)
echo "vcm_out_v = $&vcm"
echo "vcm_error_mv = $&verr"
echo "idd_ua = $&idd"
echo "vds_sink_v = $&vdsink"
echo "vds_cascode_idle_v = $&vdcasc"
echo "vsd_top_v = $&vsdtop"
echo "vsd_tail_v = $&vsdtail"
echo "vsg_input_v = $&vsgin"
echo "vsd_input_v = $&vsddrain"
echo "vgd_input_v = $&vgdin"

* VOLTAGE INJECTION
alter @vbrp[acmag] = 1
alter @vbrm[acmag] = 1
alter @vbrm[acphase] = 180
ac dec 20 10 100meg
let ad = v(outpo) - v(outno)
meas ac a0_1k_db find vdb(ad) at=1k
meas ac ugf_open_hz when vdb(ad)=0
let tv = -(v(fbp) - v(fbm))/(v(inpl) - v(inml))

* CURRENT INJECTION
alter @vbrp[acmag] = 0
alter @vbrm[acmag] = 0
alter @ibrp[acmag] = 1
alter @ibrm[acmag] = 1
alter @ibrm[acphase] = 180
ac dec 20 10 100meg
let id = (i(vbrp) - i(vbrm))/2
let ti = id/(1 - id)
let tv2 = ac1.tv
let tloop = (tv2*ti - 1)/(tv2 + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac ugf_hz when tdb=0
meas ac tph_ugf find tph at=ugf_hz
let pm = 180 + tph_ugf
echo "pm_deg = $&pm"

* NOISE, DIFFERENTIAL INPUT
noise v(outpo,outno) vsigp dec 20 40 20k
let vn = inoise_total*1e6
echo "vn_ota_uvrms = $&vn"

* NOISE, INPUTS ON 30 PF
noise v(outpn,outnn) vsign dec 20 40 20k
let vncin = inoise_total*1e6
echo "vn_cin_uvrms = $&vncin"

* DISTORTION, 0.2 V PEAK A SIDE
setplot ac1
let a1k = 10^(a0_1k_db/20)
let amp = 0.2/a1k
alter @vsigp[sin] = [ 0 $&amp 1k ]
let ampn = -amp
alter @vsigm[sin] = [ 0 $&ampn 1k ]
save outpo outno
tran 1u 4m 2m
linearize v(outpo) v(outno)
let vd = v(outpo) - v(outno)
let c1 = mean(vd*cos(2*pi*1k*time))
let s1 = mean(vd*sin(2*pi*1k*time))
let c3 = mean(vd*cos(2*pi*3k*time))
let s3 = mean(vd*sin(2*pi*3k*time))
let pk = 2*sqrt(c1^2 + s1^2)/2
let hd3 = 20*log10(sqrt((c3^2 + s3^2)/(c1^2 + s1^2)))
echo "out_peak_v = $&pk"
echo "hd3_db = $&hd3"
.endc

.end
