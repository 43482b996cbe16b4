* ============================================================================
* model_device.sp      quad device table for the model
* ============================================================================
* Run by the model command, which puts the kit header and the cells after
* this title line. One device of the quad's size, bulk at ground, swept
* over the biases that the quad takes under the LO at every corner up to
* -3 dBm, with margin: source 0.45 to 2.55 V, gate-source -1.2 to 2.1 V,
* drain 0.7 to 3.65 V. The bias block is left out, because a DC sweep
* solves every node of the deck at every point.

* One quad device
vsrc   s     0     dc 1
vgate  g     s     dc 1
vdrain d     s     dc 1
xm     d     g     s     0 sg13_hv_nmos w=40u l=0.45u ng=4

.control
set wr_singlescale
set wr_vecnames
set numdgt=10

* One block a source level
set appendwrite
foreach source 0.45 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25 1.35 1.45 1.55 1.65 1.75 1.85 1.95 2.05 2.15 2.25 2.35 2.45 2.55
  alter vsrc dc = $source
  dc vgate -1.2 2.1 0.02 vdrain -1.9 3.2 0.1
  let drain = -i(vdrain)
  wrdata device.txt v(g) v(s) v(d) drain
end
rusage totalcputime
.endc

.end
