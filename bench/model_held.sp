* ============================================================================
* model_held.sp        held-quad core runs for the model's fits
* ============================================================================
* Run by the model command, which puts the kit header and the cells after
* this title line. The quad is held by DC with one pair on.

* Supply and reference
vdd    vdd   0     {vdd}
iref   vdd   iref  50u

* RF source, 50 ohm
* The stepped envelope only drives the transient. brf is zero at the
* operating point, so the .ac and .noise runs see vrf alone.
vrf    rf_source rf_step dc 0 ac 1
brf    rf_step 0 v = v(envelope) * sin(6.283185307179586 * 868.5meg * time)
rrf    rf_source rf 50

* Envelope, 29 ns a level, peak EMF of -40 -35 -30 -25 -20 and -17 dBm for
* the cubic, then -14 -10 -6 and -3 dBm for the held core's large signal
* Each level is read over nine RF periods after 18 ns, when its step's
* ringing has fallen below 1e-4 of the output.
venv   envelope 0 pwl(0 6.3246m 29n 6.3246m 29.01n 11.247m 58n 11.247m
+                     58.01n 20.000m 87n 20.000m 87.01n 35.566m 116n 35.566m
+                     116.01n 63.246m 145n 63.246m 145.01n 89.337m 174n 89.337m
+                     174.01n 126.19m 203n 126.19m 203.01n 200.00m 232n 200.00m
+                     232.01n 316.98m 261n 316.98m 261.01n 447.74m 290n 447.74m)

* Quad held, one pair on
vqp    lo_qp vb_lo dc 0.5 ac 0
vqn    lo_qn vb_lo dc -0.5

* Test currents at the quad drains
itest  out_p out_n dc 0 ac 0
icmp   0 out_p dc 0 ac 0
icmn   0 out_n dc 0 ac 0

* Channel filter input
cifp   if_p  0     2p
cifn   if_n  0     2p

xbias  vdd 0 iref vb_tail vb_bleed vb_rf vb_lo vb_lobuf ilmix_bias
xcore  vdd 0 rf lo_qp lo_qn out_p out_n vb_rf vb_tail vb_bleed ilmix_core
xifbuf vdd 0 out_p out_n if_p if_n vb_tail ilmix_ifbuf

* Wire estimates, as in the top level
cw_outp out_p   0 30f
cw_outn out_n   0 30f
cw_rf   rf      0 20f
cw_tail vb_tail 0 50f

.control
set wr_singlescale
set wr_vecnames
set wr_complex
set numdgt=10

* Held gain and rf port at the RF
ac lin 1 868.5meg 868.5meg
let held_out_p = v(out_p)
let held_out_n = v(out_n)
let held_rf = v(rf)
let held_source = i(vrf)
wrdata held_rf.txt held_out_p held_out_n held_rf held_source

* Transimpedances from the quad drains
alter vrf acmag = 0
alter itest acmag = 1
ac lin 1 868.5meg 868.5meg
let rf_out = v(out_p) - v(out_n)
wrdata transimpedance_rf.txt rf_out
ac dec 20 1k 1g
let load_out = v(out_p) - v(out_n)
let load_if = v(if_p) - v(if_n)
wrdata transimpedance_if.txt load_out load_if
alter itest acmag = 0

* Common-mode transimpedance, then the charge pulled through the quad by one gate
alter icmp acmag = 1
alter icmn acmag = 1
ac lin 1 100meg 100meg
let common_out = (v(out_p) + v(out_n)) / 2
wrdata common_mode.txt common_out
alter icmp acmag = 0
alter icmn acmag = 0
alter vqp acmag = 1
ac lin 1 100meg 100meg
let gate_out = (v(out_p) + v(out_n)) / 2
wrdata gate_drive.txt gate_out
alter vqp acmag = 0
alter vrf acmag = 1

* RF-side noise at the RF
noise v(out_p, out_n) vrf lin 1 868.5meg 868.5meg 1
print all > noise_rf.txt

* IF-side noise over the zero-IF channel and beyond
* One run a frequency, because the sweep's table splits names that hold spaces.
foreach frequency 1k 2k 4k 7k 10k 20k 40k 70k 100k 200k 400k 700k 1meg 2meg 4meg 7meg 10meg
noise v(if_p, if_n) vrf lin 1 $frequency $frequency 1
print all >> noise_if.txt
end

* Cubic fit, RF amplitude stepped
save v(out_p) v(out_n) v(rf) v(envelope)
tran 23p 290n 0 23p
wrdata fit.txt v(out_p) v(out_n) v(rf) v(envelope)
rusage totalcputime
.endc

.end
