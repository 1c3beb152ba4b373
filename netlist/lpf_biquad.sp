* Tow-Thomas biquad: stage A integrates on C1 (v1), stage B on C2 (the output)
.subckt lpf_biquad VDD VSS inp inn outp outn vcm t_in t_fb t_q t_int ib_a ib_b ib_cma ib_cmb pd

* STAGES
xa VDD VSS inp inn outp outn v1p v1n t_in t_fb t_q v1p v1n cma ib_a vcm pd lpf_stage_a
xb VDD VSS v1p v1n t_int outp outn cmb ib_b vcm pd lpf_stage_b

* COMMON-MODE LOOPS
xcma VDD VSS v1p v1n vcm vcm cma ib_cma pd lpf_cmfb
xcmb VDD VSS outp outn vcm vcm cmb ib_cmb pd lpf_cmfb

* C1, six cells a side
xc1p1 v1p VSS cap_cmim w=33.2u l=33.2u
xc1p2 v1p VSS cap_cmim w=33.2u l=33.2u
xc1p3 v1p VSS cap_cmim w=33.2u l=33.2u
xc1p4 v1p VSS cap_cmim w=33.2u l=33.2u
xc1p5 v1p VSS cap_cmim w=33.2u l=33.2u
xc1p6 v1p VSS cap_cmim w=33.2u l=33.2u
xc1n1 v1n VSS cap_cmim w=33.2u l=33.2u
xc1n2 v1n VSS cap_cmim w=33.2u l=33.2u
xc1n3 v1n VSS cap_cmim w=33.2u l=33.2u
xc1n4 v1n VSS cap_cmim w=33.2u l=33.2u
xc1n5 v1n VSS cap_cmim w=33.2u l=33.2u
xc1n6 v1n VSS cap_cmim w=33.2u l=33.2u

* C2, six cells a side
xc2p1 outp VSS cap_cmim w=33.2u l=33.2u
xc2p2 outp VSS cap_cmim w=33.2u l=33.2u
xc2p3 outp VSS cap_cmim w=33.2u l=33.2u
xc2p4 outp VSS cap_cmim w=33.2u l=33.2u
xc2p5 outp VSS cap_cmim w=33.2u l=33.2u
xc2p6 outp VSS cap_cmim w=33.2u l=33.2u
xc2n1 outn VSS cap_cmim w=33.2u l=33.2u
xc2n2 outn VSS cap_cmim w=33.2u l=33.2u
xc2n3 outn VSS cap_cmim w=33.2u l=33.2u
xc2n4 outn VSS cap_cmim w=33.2u l=33.2u
xc2n5 outn VSS cap_cmim w=33.2u l=33.2u
xc2n6 outn VSS cap_cmim w=33.2u l=33.2u

* WIRE LOADS
* v1 runs from stage A's output past stage B's pair and both CMFB senses
xw1p v1p VSS cparasitic c=25f
xw1n v1n VSS cparasitic c=25f
xw2p outp VSS cparasitic c=15f
xw2n outn VSS cparasitic c=15f
xwcma cma VSS cparasitic c=5f
xwcmb cmb VSS cparasitic c=5f

.ends lpf_biquad
