* lpf_bias_core operating point at the reset code

.param vdd=1.2
vdd VDD 0 {vdd}
vss VSS 0 0

* CODE 16
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}
rpd pd VSS 1k

xcore VDD VSS t0 t1 t2 t3 t4 iref pd lpf_bias_core

* LOAD, A COPY OF THE DIST BLOCK'S INPUT DIODE
viref iref nin 0
XNC0 nin nin nd0 nd0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XND0a nd0_1 ng VSS VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XND0b nd0_2 ng nd0_1 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XND0c nd0_3 ng nd0_2 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XND0d nd0 ng nd0_3 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNFa nf_1 nin ng VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNFb nf_2 nin nf_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNFc nf_3 nin nf_2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNFd VDD nin nf_3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNSa ns_1 ng VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNSb ns_2 ng ns_1 VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNSc ns_3 ng ns_2 VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNSd ng ng ns_3 VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* THERMAL VOLTAGE AT THE RUNNER'S TEMPERATURE
but ut 0 V=8.617333e-5*(temper+273.15)
rut ut 0 1g

.control
op
let m1_vds_ut = v(xcore.d1)/v(ut)
let vr_ut_ln4 = v(xcore.s2)/(v(ut)*ln(4))
let iref_na = i(viref)*1e9
echo "m1_vds_ut = $&m1_vds_ut"
echo "vr_ut_ln4 = $&vr_ut_ln4"
echo "iref_na = $&iref_na"
rusage all >> rusage.txt
.endc

.end
