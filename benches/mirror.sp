* mirror.sp  multi-output mirror ratio at the design current

.option reltol=1e-7 abstol=1e-15

Vdd vdd 0 {vdd}

* Each output is held at its input's drain voltage by a follower, whose
* current is the output current

* nfet mirrors, source and body at ground
Xns   ns_in ns_o1 ns_o2 0 0 mirror_nfet_small
Ins   vdd ns_in 2u
Ens1  ns_o1 0 ns_in 0 1
Ens2  ns_o2 0 ns_in 0 1

Xnm   nm_in nm_o1 nm_o2 nm_o3 nm_o4 0 0 mirror_nfet_medium
Inm   vdd nm_in 10u
Enm1  nm_o1 0 nm_in 0 1
Enm2  nm_o2 0 nm_in 0 1
Enm3  nm_o3 0 nm_in 0 1
Enm4  nm_o4 0 nm_in 0 1

Xnl   nl_in nl_o1 nl_o2 0 0 mirror_nfet_large
Inl   vdd nl_in 20u
Enl1  nl_o1 0 nl_in 0 1
Enl2  nl_o2 0 nl_in 0 1

* pfet mirrors, source and body at vdd
Xps   ps_in ps_o1 ps_o2 vdd vdd mirror_pfet_small
Ips   ps_in 0 2u
Eps1  ps_o1 0 ps_in 0 1
Eps2  ps_o2 0 ps_in 0 1

Xpm   pm_in pm_o1 pm_o2 pm_o3 pm_o4 vdd vdd mirror_pfet_medium
Ipm   pm_in 0 10u
Epm1  pm_o1 0 pm_in 0 1
Epm2  pm_o2 0 pm_in 0 1
Epm3  pm_o3 0 pm_in 0 1
Epm4  pm_o4 0 pm_in 0 1

Xpl   pl_in pl_o1 pl_o2 vdd vdd mirror_pfet_large
Ipl   pl_in 0 20u
Epl1  pl_o1 0 pl_in 0 1
Epl2  pl_o2 0 pl_in 0 1

Xp2   p2_in p2_o1 p2_o2 vdd vdd mirror_pfet_fanout2
Ip2   p2_in 0 10u
Ep21  p2_o1 0 p2_in 0 1
Ep22  p2_o2 0 p2_in 0 1

Xp8   p8_in p8_o1 p8_o2 p8_o3 p8_o4 p8_o5 p8_o6 p8_o7 p8_o8 vdd vdd mirror_pfet_fanout8
Ip8   p8_in 0 10u
Ep81  p8_o1 0 p8_in 0 1
Ep82  p8_o2 0 p8_in 0 1
Ep83  p8_o3 0 p8_in 0 1
Ep84  p8_o4 0 p8_in 0 1
Ep85  p8_o5 0 p8_in 0 1
Ep86  p8_o6 0 p8_in 0 1
Ep87  p8_o7 0 p8_in 0 1
Ep88  p8_o8 0 p8_in 0 1

* tiled nfet mirrors, each tile at the small mirror's current
Xnt   t1_in t1_o1 t1_o2 0 t2_in t2_o1 t2_o2 0 t3_in t3_o1 t3_o2 0 t4_in t4_o1 t4_o2 0 0 mirror_nfet_tiled
It1   vdd t1_in 2u
It2   vdd t2_in 2u
It3   vdd t3_in 2u
It4   vdd t4_in 2u
Et11  t1_o1 0 t1_in 0 1
Et12  t1_o2 0 t1_in 0 1
Et21  t2_o1 0 t2_in 0 1
Et22  t2_o2 0 t2_in 0 1
Et31  t3_o1 0 t3_in 0 1
Et32  t3_o2 0 t3_in 0 1
Et41  t4_o1 0 t4_in 0 1
Et42  t4_o2 0 t4_in 0 1

.control
op

* Error against -ratio times the input current
foreach output ens1 ens2 et11 et12 et21 et22 et31 et32 et41 et42 eps1 eps2
    let error = abs(abs(i({$output})) / 4e-6 - 1) * 100
    echo "ratio_error_pct = $&error"
end
foreach output enm1 enm2 enm3 enm4 epm1 epm2 epm3 epm4 ep21 ep22 ep81 ep82 ep83 ep84 ep85 ep86 ep87 ep88
    let error = abs(abs(i({$output})) / 10e-6 - 1) * 100
    echo "ratio_error_pct = $&error"
end
foreach output enl1 enl2 epl1 epl2
    let error = abs(abs(i({$output})) / 20e-6 - 1) * 100
    echo "ratio_error_pct = $&error"
end
.endc

.end
