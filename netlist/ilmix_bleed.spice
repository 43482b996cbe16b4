* ============================================================================
* ilmix_bleed.spice    PMOS current-reuse bleed sources
* ============================================================================

.subckt ilmix_bleed vdd x_p x_n vb_bleed

* Bleed sources
* Narrow, so the overdrive sits above 1 V, and gm and drain capacitance stay small.
xmb1   x_p   vb_bleed vdd vdd sg13_hv_pmos w=55u l=1.5u ng=11  ; 0.7 mA, 39 % of the pair current, narrow and short for low noise
xmb2   x_n   vb_bleed vdd vdd sg13_hv_pmos w=55u l=1.5u ng=11

.ends ilmix_bleed
