* ============================================================================
* ilmix_div2.spice     CML divide-by-two giving the quadrature LO
* ============================================================================
* Each output node carries about 204 fF at ss_cold (own drains, hold gates,
* the next latch's track gates, the LO buffer's input and wiring), so with
* 476 ohm of load there R_L C is 97 ps. The hold pair is three times the
* track pair: its gm R_L must stay above one at the hot corners, or a weak
* 2LO cannot start the ring, and the track pair is kept small for the node.
* The tails set the swing, and with it the pair's gain against the single
* mixer's: the divider's near-square drive at 0.79 V cost the pair 0.52 dB
* at ss_bcs_hot, so the tails carry 52 units and not the 44 of its start.

.subckt ilmix_div2 vdd vss lo2_p lo2_n m_p m_n s_p s_n vb_tail vb_clock

* 2LO input coupling and bias
xcip   lo2_p ck_p  cap_cmim w=30u l=30u                   ; 1.35 pF, about seven times a side's two clock gates
xcin   lo2_n ck_n  cap_cmim w=30u l=30u
xrip   vb_clock ck_p vss rppd w=0.5u l=20u                ; 10 kohm, 200 times the 50 ohm drive
xrin   vb_clock ck_n vss rppd w=0.5u l=20u

* Master latch, tracks on ck_p, data from the slave crossed
xmmt1  m_n   s_n   mt  vss sg13_hv_nmos w=10u l=0.45u ng=2  ; track pair, small for the node's load
xmmt2  m_p   s_p   mt  vss sg13_hv_nmos w=10u l=0.45u ng=2
xmmh1  m_n   m_p   mh  vss sg13_hv_nmos w=30u l=0.45u ng=2  ; hold pair, gm R_L 1.04 at ss_bcs_hot
xmmh2  m_p   m_n   mh  vss sg13_hv_nmos w=30u l=0.45u ng=2
xmmc1  mt    ck_p  mtail vss sg13_hv_nmos w=80u l=0.45u ng=8 ; clock pair, steers at -9 dBm, tail drain at 0.35 V or more
xmmc2  mh    ck_n  mtail vss sg13_hv_nmos w=80u l=0.45u ng=8
xmms   mtail vb_tail vss vss sg13_hv_nmos w=1040u l=1u ng=52 ; 2.5 mA, 52 units, 1.0 V swing at ss_bcs_hot
xrm1   vdd   m_p   vss rppd w=5u l=8.15u                  ; 437 ohm, 476 ohm at ss_cold
xrm2   vdd   m_n   vss rppd w=5u l=8.15u

* Slave latch, tracks on ck_n
* Every device is the master's own size, so the two outputs load alike.
xmst1  s_n   m_p   st  vss sg13_hv_nmos w=10u l=0.45u ng=2  ; as the master
xmst2  s_p   m_n   st  vss sg13_hv_nmos w=10u l=0.45u ng=2
xmsh1  s_n   s_p   sh  vss sg13_hv_nmos w=30u l=0.45u ng=2
xmsh2  s_p   s_n   sh  vss sg13_hv_nmos w=30u l=0.45u ng=2
xmsc1  st    ck_n  stail vss sg13_hv_nmos w=80u l=0.45u ng=8
xmsc2  sh    ck_p  stail vss sg13_hv_nmos w=80u l=0.45u ng=8
xmss   stail vb_tail vss vss sg13_hv_nmos w=1040u l=1u ng=52
xrs1   vdd   s_p   vss rppd w=5u l=8.15u
xrs2   vdd   s_n   vss rppd w=5u l=8.15u

.ends ilmix_div2
