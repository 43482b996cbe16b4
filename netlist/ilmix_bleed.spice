* ============================================================================
* ilmix_bleed.spice    PMOS current-reuse bleed sources
* ============================================================================

.subckt ilmix_bleed vdd x_p x_n vb_bleed

* Bleed sources
* Narrow and long, so the overdrive sits near 1 V and the drain adds little to C_x.
xmb1   x_p   vb_bleed vdd vdd sg13_hv_pmos w=110u l=2u ng=11   ; 0.65 mA, 44 % of the pair current
xmb2   x_n   vb_bleed vdd vdd sg13_hv_pmos w=110u l=2u ng=11

.ends ilmix_bleed
