* core_startup: lpf_bias_core alone, 10 us supply ramp at the reset code, output current into the distribution's input diode

.param vdd=1.2

* SUPPLY AND RESET CODE
vsup VDD 0 pwl(0 0 10u {vdd})
vgnd VSS 0 0
rt4 VDD trim4 1k
rt3 trim3 VSS 1k
rt2 trim2 VSS 1k
rt1 trim1 VSS 1k
rt0 trim0 VSS 1k
rpd pd VSS 1k

xcore VDD VSS trim0 trim1 trim2 trim3 trim4 iref pd lpf_bias_core

* LOAD, A COPY OF LPF_BIAS_DIST'S INPUT DIODE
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

.option method=gear reltol=1e-4
.tran 0.5u 400u 0 0.2u uic
.control
save i(viref)
run
* The final current is the mean of the last 20 us. The settling time is the last fall of the error through the
* 10 % band. A record still moving by more than the band at its end prints no figure, so the row fails.
let current = abs(i(viref))
meas tran final avg current from=380u to=400u
meas tran lowest min current from=380u to=400u
meas tran highest max current from=380u to=400u
let band = 0.1 * final
if (highest - lowest) > band
  echo "core_startup: the output current is still moving at 400 us, so no settling time is printed"
else
  let outside = abs(current - final) - band
  meas tran settle when outside=0 fall=last
  let settle_us = settle * 1e6
  let iref_na = final * 1e9
  echo "settle_us = $&settle_us"
  echo "iref_na = $&iref_na"
end
rusage all >> rusage.txt
.endc
.end
