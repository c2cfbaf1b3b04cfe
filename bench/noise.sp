lirampclock noise bench
* Period jitter from white noise, low-frequency wander apart (estimates from .noise)
* ngspice has no periodic noise analysis, so each part is a small-signal noise analysis at the operating point
* where it matters, split at 10 MHz (the oscillation frequency): the density read there is taken as the white
* level. What lies above that level below 10 MHz moves the frequency over many periods, so it is quoted
* apart: flicker, and the bias generator's noise on the mirror gates, which the gates' capacitance filters
* above about 1 MHz and, in VREF, R0/4 with its 1 pF (a pole near 1.4 MHz).
* 1. Comparator and VREF: the real lrc_bias and lrc_vref feed comparator A of lrc_comppair; its ramp input is
*    held by a bench source at the trip point found by a DC sweep (stage-2 outputs equal). The stage-2
*    differential output noise So over the gain at 1 kHz from the ramp input is the noise at the input.
*    White: the integral of So^2 from 10 MHz to 10 GHz plus So(10 MHz)^2 over 0-10 MHz, giving sigma_vc.
*    Low band: the integral from 1 kHz to 10 MHz less that white level over the same band, giving comp_lf.
*    The upper edge, 10 GHz, takes in the comparator's own noise bandwidth whole: the AC response falls 3 dB
*    at about 160 MHz (comp_f3_mhz), So falls about 20 dB a decade above 1 GHz, and 1 to 10 GHz adds 1.4 %
*    to the white rms at tt; a cut at f3 would drop a third of even a one-pole noise bandwidth (1.57 f3).
* 2. Ramp current: lrc_rampsrc's ramp A into a 10 kOhm bench load; the current noise density is
*    S_I = Sv/R^2. White: S_I at 10 MHz. Low band: S_I at 100 kHz less the white level (flicker and the
*    bias generator's plateau). The charge noise of one ramp of duration Tr is
*    sqrt(S_I*Tr/2), which moves the crossing by sqrt(S_I*Tr/2)/I_RAMP (I_RAMP = v(rl)/R at the operating
*    point): sigma_tr from the white level, ramp_lf from the low band.
* The comparator's part moves the crossing by sigma_vc/slope, slope = VREF/Tr. A period holds two crossings
* (ramps A and B), taken as independent:
*   jitter_ps = sqrt(2)*sqrt(sigma_tc^2 + sigma_tr^2)      period jitter, white
*   wander_ps = sqrt(2)*sqrt(comp_lf^2 + ramp_lf^2)        low band, quoted apart; not period jitter
* I_VREF and I_RAMP come from the same mirror gates, so the bias part of both terms largely cancels in
* I_VREF/I_RAMP; adding them as independent makes both figures upper bounds.
* The bench resistors Rl and Rin are noiseless: the ramp nodes of the macro are capacitive, and Rl's own
* 1.3 pA/rtHz is near the ramp current's white level.
* Tr = 48 ns, the ramp time at 10 MHz (half of 100 ns less a comparator and latch delay of about 2 ns),
* is stated, not simulated here.
Vbat vbat 0 {vbat}
Vdd vdd 0 {vdd}
Vpd pd_s 0 0
Rpd pd_s pd 500
Xbias vbat vdd 0 pd vbp vbpc vbc vcl ifla iflb rdy lrc_bias
Xvref vbat 0 vbp vbpc vbc rdy vref lrc_vref
* ramp A source loaded by the bench resistor; ramp B loaded by the comparator B input as in the macro
* the source steered to ramp A (SELAN = 0, SELBN = VDD)
Xramp vbat 0 vbp vbpc vbc vcl 0 vdd rl rampb lrc_rampsrc
Rl rl 0 10k noisy=0
* comparator pair: A's ramp input from the bench source through 1 kOhm (the ramp node's own impedance is
* capacitive; the source only fixes the operating point), B parked with its ramp low
Vin vin_s 0 0.9 ac 1
Rin vin_s rampa 1k noisy=0
Xcmp vdd 0 vref rampa rampb ifla iflb rdy outa outb lrc_comppair
Cb rampb 0 400f
.control
set num_threads=1
* values kept across analyses live in the constant plot:
* 0 trip point, 1 gain, 2 So(10 MHz)^2, 3 band power 1k-10M, 4 band power 10M-10G,
* 5 S_I(100 kHz), 6 S_I(10 MHz), 7 I_RAMP, 8 VREF, 9 f3
let keep = vector(10)
op
let keep[7] = v(rl)/10k
let keep[8] = v(vref)
let lo = v(vref) - 0.01
let hi = v(vref) + 0.01
dc vin $&lo $&hi 0.05m
meas dc vtrip when v(xcmp.xa.o2p)=v(xcmp.xa.o2n)
let keep[0] = vtrip
alter vin dc = $&vtrip
ac dec 10 1k 10g
let gdiff = mag(v(xcmp.xa.o2p) - v(xcmp.xa.o2n))
let keep[1] = gdiff[0]
let g3 = gdiff[0]/sqrt(2)
meas ac f3 when gdiff=$&g3 fall=1
let keep[9] = f3
* comparator, low band: 20 points a decade from 1 kHz, index 80 is 10 MHz
noise v(xcmp.xa.o2p,xcmp.xa.o2n) vin dec 20 1k 10meg
setplot noise1
let keep[2] = onoise_spectrum[80]^2
setplot noise2
let keep[3] = onoise_total^2
* comparator, white band
noise v(xcmp.xa.o2p,xcmp.xa.o2n) vin dec 20 10meg 10g
setplot noise4
let keep[4] = onoise_total^2
* ramp current: 10 points a decade from 10 kHz, index 10 is 100 kHz, index 30 is 10 MHz
noise v(rl) vin dec 10 10k 100meg
setplot noise5
let keep[5] = (onoise_spectrum[10]/10k)^2
let keep[6] = (onoise_spectrum[30]/10k)^2
let t_ramp = 48n
let i_ramp = keep[7]
let p_white = keep[4] + keep[2]*1e7
let p_lf = keep[3] - keep[2]*(1e7 - 1e3)
let s_lf = keep[5] - keep[6]
if p_lf lt 0
  echo "noise: the comparator's 1 kHz-10 MHz band lies below its 10 MHz level; comp_lf_ps not printed"
  quit 1
end
if s_lf lt 0
  echo "noise: the ramp current's 100 kHz density lies below its 10 MHz level; ramp_lf_ps not printed"
  quit 1
end
let sigma_vc = sqrt(p_white)/keep[1]
let vc_lf = sqrt(p_lf)/keep[1]
let sigma_tc = sigma_vc*t_ramp/keep[8]
let comp_lf = vc_lf*t_ramp/keep[8]
let sigma_tr = sqrt(keep[6]*t_ramp/2)/i_ramp
let ramp_lf = sqrt(s_lf*t_ramp/2)/i_ramp
let jitter_ps = sqrt(2)*sqrt(sigma_tc^2 + sigma_tr^2)*1e12
let wander_ps = sqrt(2)*sqrt(comp_lf^2 + ramp_lf^2)*1e12
let trip_v = keep[0]
let gain_lf = keep[1]
let comp_f3_mhz = keep[9]/1e6
let sigma_vc_uv = sigma_vc*1e6
let comp_lf_uv = vc_lf*1e6
let i_ramp_ua = i_ramp*1e6
let ramp_white_pa = sqrt(keep[6])*1e12
let ramp_100k_pa = sqrt(keep[5])*1e12
let sigma_tc_ps = sigma_tc*1e12
let sigma_tr_ps = sigma_tr*1e12
let comp_lf_ps = comp_lf*1e12
let ramp_lf_ps = ramp_lf*1e12
* the bands, in Hz
let white_from_hz = 1e7
let comp_to_hz = 1e10
let lf_from_hz = 1e3
let ramp_lf_at_hz = 1e5
echo "trip_v = $&trip_v"
echo "gain_lf = $&gain_lf"
echo "comp_f3_mhz = $&comp_f3_mhz"
echo "white_from_hz = $&white_from_hz"
echo "comp_to_hz = $&comp_to_hz"
echo "lf_from_hz = $&lf_from_hz"
echo "ramp_lf_at_hz = $&ramp_lf_at_hz"
echo "sigma_vc_uv = $&sigma_vc_uv"
echo "comp_lf_uv = $&comp_lf_uv"
echo "i_ramp_ua = $&i_ramp_ua"
echo "ramp_white_pa = $&ramp_white_pa"
echo "ramp_100k_pa = $&ramp_100k_pa"
echo "sigma_tc_ps = $&sigma_tc_ps"
echo "sigma_tr_ps = $&sigma_tr_ps"
echo "comp_lf_ps = $&comp_lf_ps"
echo "ramp_lf_ps = $&ramp_lf_ps"
echo "wander_ps = $&wander_ps"
echo "jitter_ps = $&jitter_ps"
.endc
.end
