* pair.sp  common-centroid pair offset at the design current

* Voltage tolerance far below the default 1 uV, which would hide offsets of a
* few uV
.option reltol=1e-7 vntol=1e-12 abstol=1e-15

Vdd vdd 0 {vdd}

* Source pins meet outside the cells, so that an asymmetric source route
* shows as offset

* nfet pairs, sources and body at ground
Xns   ns_a ns_a 0 ns_b ns_b 0 0 pair_nfet_small
Ins_a vdd ns_a 2u
Ins_b vdd ns_b 2u

Xnm   nm_a nm_a 0 nm_b nm_b 0 0 pair_nfet_medium
Inm_a vdd nm_a 2.5u
Inm_b vdd nm_b 10u

Xnl   nl_a nl_a 0 nl_b nl_b 0 0 pair_nfet_large
Inl_a vdd nl_a 20u
Inl_b vdd nl_b 20u

* pfet pairs, sources and body at vdd
Xps   ps_a ps_a vdd ps_b ps_b vdd vdd pair_pfet_small
Ips_a ps_a 0 2u
Ips_b ps_b 0 2u

Xpm   pm_a pm_a vdd pm_b pm_b vdd vdd pair_pfet_medium
Ipm_a pm_a 0 10u
Ipm_b pm_b 0 10u

Xpl   pl_a pl_a vdd pl_b pl_b vdd vdd pair_pfet_large
Ipl_a pl_a 0 20u
Ipl_b pl_b 0 20u

* tiled nfet pairs, each tile at the small pair's current
Xnt    t1_a t1_a 0 t1_b t1_b 0 t2_a t2_a 0 t2_b t2_b 0 0 pair_nfet_tiled
It1_a  vdd t1_a 2u
It1_b  vdd t1_b 2u
It2_a  vdd t2_a 2u
It2_b  vdd t2_b 2u

.control
op

* Gate voltage difference of each pair
foreach pair ns nm nl ps pm pl t1 t2
    let offset = abs(v({$pair}_a) - v({$pair}_b)) * 1e6
    echo "offset_uv = $&offset"
end
.endc

.end
