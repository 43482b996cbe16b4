* ============================================================================
* model_held.sp        held-quad core runs for the model's fits
* ============================================================================
* Run by the model command, which puts the kit header and the cells after
* this title line. The quad is held by DC with one pair on. The runs give
* the operating point, the held gain and rf port, the transimpedances from
* the quad drains and the noise densities.

* Supply and reference
vdd    vdd   0     {vdd}
iref   vdd   iref  50u

* RF source, 50 ohm
vrf    rf_source 0 dc 0 ac 1
rrf    rf_source rf 50

* Quad held, one pair on
vqp    lo_qp vb_lo dc 0.5 ac 0
vqn    lo_qn vb_lo dc -0.5

* Test current between the quad drains
itest  out_p out_n dc 0 ac 0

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

* Operating point of the held core
op
let bias_vb_lo = v(vb_lo)
let bias_x_p = v(xcore.x_p)
let bias_x_n = v(xcore.x_n)
let bias_out_p = v(out_p)
let bias_out_n = v(out_n)
wrdata held_bias.txt bias_vb_lo bias_x_p bias_x_n bias_out_p bias_out_n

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

rusage totalcputime
.endc

.end
