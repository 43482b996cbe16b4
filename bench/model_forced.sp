* ============================================================================
* model_forced.sp      core with forced quad sources for the model
* ============================================================================
* Run by the model command, which puts the kit header and the cells after
* this title line. Both quad-source nodes are forced from vb_lo through
* VCVS, so the bias net carries no load, and each forcing source's current
* is the current that the pair and the bleed draw out of its node. The
* followers hang on sources of their own for their DC transfer, since the
* drains play no part here.

* Supply and reference
vdd    vdd   0     {vdd}
iref   vdd   iref  50u

* RF source, 50 ohm
* brf is zero at the operating point, so the .ac runs see the source as
* 50 ohm to ground.
vrf    rf_source rf_step dc 0 ac 0
brf    rf_step 0 v = v(envelope) * sin(6.283185307179586 * 868.5meg * time)
rrf    rf_source rf 50

* Envelope, two RF periods a level
* No RF, then peak EMF of -40 -35 -30 -25 -20 and -17 dBm for c1 to c3,
* then -14 -10 -7 -5 and -3 dBm for the higher orders. Each level is read
* over its second period, which ends where the next level's 10 ps ramp
* starts, just after a peak of the sine. A level changed at a zero crossing
* leaves the 64 ns gate coupling a decaying offset of the EMF step over
* omega RC, which reads as a DC shift several times that of c2 at -40 to
* -25 dBm.
venv   envelope 0 pwl(0.00000n 0.0000m 2.59068n 0.0000m 2.60068n 6.3246m
+                     4.89350n 6.3246m 4.90350n 11.2468m 7.19632n 11.2468m
+                     7.20632n 20.0000m 9.49914n 20.0000m 9.50914n 35.5656m
+                     11.80196n 35.5656m 11.81196n 63.2456m 14.10478n 63.2456m
+                     14.11478n 89.3367m 16.40760n 89.3367m 16.41760n 126.1915m
+                     18.71043n 126.1915m 18.72043n 200.0000m 21.01325n 200.0000m
+                     21.02325n 282.5075m 23.31607n 282.5075m 23.32607n 355.6559m
+                     25.61889n 355.6559m 25.62889n 447.7442m 27.92171n 447.7442m)

* Quad gates about vb_lo, held with one pair on
eqp    gate_p 0 vb_lo 0 1
vqp    lo_qp gate_p dc 0.5
eqn    gate_n 0 vb_lo 0 1
vqn    lo_qn gate_n dc -0.5

* Quad sources forced about vb_lo
exp    force_p 0 vb_lo 0 1
vxp    xcore.x_p force_p dc -0.7 ac 0
exn    force_n 0 vb_lo 0 1
vxn    xcore.x_n force_n dc -0.7 ac 0

* Quad drains at AC ground
* The admittance runs then see no capacitance reached through a quad
* channel, which the model holds in the drains' own states. With the quad
* off in the transient the drains do not move.
cdrp   out_p 0     1u
cdrn   out_n 0     1u

* Followers driven at their gates, for their DC transfer
vfp    follow_p 0  dc 2
vfn    follow_n 0  dc 2

* Channel filter input
cifp   if_p  0     2p
cifn   if_n  0     2p

xbias  vdd 0 iref vb_tail vb_bleed vb_rf vb_lo vb_lobuf ilmix_bias
xcore  vdd 0 rf lo_qp lo_qn out_p out_n vb_rf vb_tail vb_bleed ilmix_core
xifbuf vdd 0 follow_p follow_n if_p if_n vb_tail ilmix_ifbuf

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

* Follower transfer over the drains' range, 0.7 V to above the supply
dc vfp 0.6 3.7 0.02
wrdata follower.txt v(follow_p) v(if_p)

* Forced levels less vb_lo, and the gates of the admittance runs
* Under the LO up to -3 dBm, x spans vb_lo less 1.29 V to vb_lo plus 0.55 V
* over the corners. The pair's triode edge lies near vb_lo less 0.7 V with the
* quad gate shift of 0.3 V, and the spline through levels 0.3 V apart there
* read the held gain 0.103 dB low at tt, so -0.75 and -0.45 are added.
set levels = ( -1.4 -1.15 -0.9 -0.75 -0.6 -0.45 -0.25 0.15 0.6 )
set biases = ( held crossing )
set gates = ( 0.5 0 )

* Admittance of each forced node at twice the LO, gates held then crossing,
* then at the RF with the quad off
* A real vector in an .ac plot is written as one column, so the DC levels
* are made complex by adding zero times an admittance.
foreach index 1 2 3 4 5 6 7 8 9
  alter vxp dc = $levels[$index]
  alter vxn dc = $levels[$index]
  op
  set operating = $curplot
  foreach bias 1 2
    alter vqp dc = $gates[$bias]
    alter vqn dc = -$gates[$bias]
    alter vxp acmag = 1
    ac lin 1 1.733g 1.733g
    let y_p = -i(vxp)
    let y_np = -i(vxn)
    set first = $curplot
    alter vxp acmag = 0
    alter vxn acmag = 1
    ac lin 1 1.733g 1.733g
    alter vxn acmag = 0
    let y_n = -i(vxn)
    let y_pn = -i(vxp)
    let y_p = {$first}.y_p
    let y_np = {$first}.y_np
    let level_p = {$operating}.v(xcore.x_p) + 0 * y_n
    let level_n = {$operating}.v(xcore.x_n) + 0 * y_n
    let vb_lo = {$operating}.v(vb_lo) + 0 * y_n
    wrdata admittance_$biases[$bias]_{$index}.txt y_p y_n y_np y_pn level_p level_n vb_lo
  end

  * Quad off, at the RF, for the pair side's own admittance
  alter vqp dc = -2
  alter vqn dc = -2
  alter vxp acmag = 1
  ac lin 1 868.5meg 868.5meg
  let y_p = -i(vxp)
  let y_np = -i(vxn)
  set first = $curplot
  alter vxp acmag = 0
  alter vxn acmag = 1
  ac lin 1 868.5meg 868.5meg
  alter vxn acmag = 0
  let y_n = -i(vxn)
  let y_pn = -i(vxp)
  let y_p = {$first}.y_p
  let y_np = {$first}.y_np
  let level_p = {$operating}.v(xcore.x_p) + 0 * y_n
  let level_n = {$operating}.v(xcore.x_n) + 0 * y_n
  let vb_lo = {$operating}.v(vb_lo) + 0 * y_n
  wrdata admittance_off_{$index}.txt y_p y_n y_np y_pn level_p level_n vb_lo
end

* Stepped RF with the quad off, one run a level
* Steps of at most 46 ps, twice the benches' bound, move c1 by 0.16 % and
* c3 by 0.7 % at tt and halve the run.
alter eqp gain = 0
alter eqn gain = 0
alter vqp dc = 0
alter vqn dc = 0
save i(vxp) i(vxn) v(rf_step) v(envelope) v(xcore.x_p) v(xcore.x_n) v(vb_lo)
foreach index 1 2 3 4 5 6 7 8 9
  alter vxp dc = $levels[$index]
  alter vxn dc = $levels[$index]
  tran 46p 27.93n 0 46p
  let drawn_p = -i(vxp)
  let drawn_n = -i(vxn)
  wrdata forced_{$index}.txt drawn_p drawn_n v(rf_step) v(envelope) v(xcore.x_p) v(xcore.x_n) v(vb_lo)
end
rusage totalcputime
.endc

.end
