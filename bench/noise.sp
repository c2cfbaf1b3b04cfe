lirampclock noise: period jitter, an estimate from .noise (ngspice has no periodic noise analysis)
* Two parts, each from a small-signal noise analysis at the operating point where it matters:
* 1. Comparator and VREF: the real lrc_bias and lrc_vref feed comparator A of lrc_comppair; its ramp input
*    is held by a bench source at the trip point found by a DC sweep (stage-2 outputs equal). The
*    stage-2 differential output noise, integrated 1 kHz-10 GHz, over the gain at 1 kHz from the ramp
*    input, is the noise at the input in the comparator's own bandwidth: sigma_vc.
* 2. Ramp current: lrc_rampsrc's ramp A into a 10 kOhm bench load; the current noise density is
*    S_I = Sv/R^2 at 100 kHz, and the charge noise of one ramp of duration Tr is sqrt(S_I*Tr/2), which
*    moves the crossing by sigma_tr = sqrt(S_I*Tr/2)/I_RAMP (I_RAMP = v(rl)/R from the operating point).
* The comparator's part moves the crossing by sigma_vc/slope, slope = VREF/Tr. A period holds two
* crossings (ramps A and B), independent: jitter_ps = sqrt(2)*sqrt(sigma_tc^2 + sigma_tr^2).
* Tr = 48 ns, the ramp time at 10 MHz (half of 100 ns less a comparator and latch delay of about 2 ns),
* is stated, not simulated here.
Vbat vbat 0 {vbat}
Vdd vdd 0 {vdd}
Vpd pd_s 0 0
Rpd pd_s pd 500
Xbias vbat vdd 0 pd vbp vbpc vbc vcl ifla iflb rdy lrc_bias
Xvref vbat 0 vbp vbpc vbc rdy vref lrc_vref
* ramp A source loaded by the bench resistor; ramp B loaded by the comparator B input as in the macro
Xramp vbat 0 vbp vbpc vbc vcl rl rampb lrc_rampsrc
Rl rl 0 10k
* comparator pair: A's ramp input from the bench source through 1 kOhm (the ramp node's own impedance is
* capacitive; the source only fixes the operating point), B parked with its ramp low
Vin vin_s 0 0.9 ac 1
Rin vin_s rampa 1k
Xcmp vdd 0 vref rampa rampb ifla iflb rdy outa outb lrc_comppair
Cb rampb 0 400f
.control
set num_threads=1
* values kept across analyses live in the constant plot: trip point, gain, sigma_vc, S_I
let keep = vector(6)
op
let keep[4] = v(rl)/10k
let keep[5] = v(vref)
let lo = v(vref) - 0.01
let hi = v(vref) + 0.01
dc vin $&lo $&hi 0.05m
meas dc vtrip when v(xcmp.xa.o2p)=v(xcmp.xa.o2n)
let keep[0] = vtrip
alter vin dc = $&vtrip
ac dec 10 1k 10g
let gdiff = mag(v(xcmp.xa.o2p) - v(xcmp.xa.o2n))
let keep[1] = gdiff[0]
noise v(xcmp.xa.o2p,xcmp.xa.o2n) vin dec 20 1k 10g
setplot noise2
let keep[2] = onoise_total/keep[1]
noise v(rl) vin dec 10 10k 1meg
setplot noise3
* 10 points a decade from 10 kHz: index 10 is 100 kHz
let svr = onoise_spectrum[10]
let keep[3] = (svr/10k)^2
let t_ramp = 48n
let sigma_tc = keep[2]*t_ramp/keep[5]
let sigma_tr = sqrt(keep[3]*t_ramp/2)/keep[4]
let jitter_ps = sqrt(2)*sqrt(sigma_tc^2 + sigma_tr^2)*1e12
let sigma_tc_ps = sigma_tc*1e12
let sigma_tr_ps = sigma_tr*1e12
let i_ramp_ua = keep[4]*1e6
let trip_v = keep[0]
let gain_lf = keep[1]
let sigma_vc_uv = keep[2]*1e6
echo "trip_v = $&trip_v"
echo "gain_lf = $&gain_lf"
echo "sigma_vc_uv = $&sigma_vc_uv"
echo "i_ramp_ua = $&i_ramp_ua"
echo "sigma_tc_ps = $&sigma_tc_ps"
echo "sigma_tr_ps = $&sigma_tr_ps"
echo "jitter_ps = $&jitter_ps"
.endc
.end
