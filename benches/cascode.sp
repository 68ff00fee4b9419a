* cascode.sp  wide-swing cascode mirror ratio, compliance and drain matching

.option reltol=1e-5 abstol=1e-14

Vdd vdd 0 {vdd}

* Gate lines at their TT operating points, so that every corner converges
* directly
.nodeset v(ns_g)=0.63 v(ns_c)=0.84 v(nm_g)=0.59 v(nm_c)=0.73 v(nl_g)=0.62 v(nl_c)=0.85
.nodeset v(ps_g)={vdd - 1.04} v(ps_c)={vdd - 1.44} v(pm_g)={vdd - 1.07} v(pm_c)={vdd - 1.22}
.nodeset v(pl_g)={vdd - 1.12} v(pl_c)={vdd - 1.35}
.nodeset v(nr_g)=0.59 v(nr_c)=0.73 v(pr_g)={vdd - 1.07} v(pr_c)={vdd - 1.22}

* Headroom ramped in time, because signoff runs ngspice in HSPICE
* compatibility, where a .dc sweep restarts the operating point at each
* point. Its corners fall on the read points, 0.4 V and vdd / 2.
Vh  hn  0 pwl(0 0.22 9m 0.4 {(vdd / 2 - 0.22) * 50m} {vdd / 2} 59m 1.4)
Ehp hp  0 vdd hn 1

* nfet mirrors, source and body at ground
Xns   ns_g ns_c ns_o1 ns_o2 0 0 cascode_nfet_small
Ins   vdd ns_g 2u
Insb  vdd ns_c 2u
Vns1  ns_o1 hn 0
Vns2  ns_o2 hn 0

Xnm   nm_g nm_c nm_o1 nm_o2 nm_o3 nm_o4 0 0 cascode_nfet_medium
Inm   vdd nm_g 10u
Inmb  vdd nm_c 10u
Vnm1  nm_o1 hn 0
Vnm2  nm_o2 hn 0
Vnm3  nm_o3 hn 0
Vnm4  nm_o4 hn 0

Xnl   nl_g nl_c nl_o1 nl_o2 0 0 cascode_nfet_large
Inl   vdd nl_g 20u
Inlb  vdd nl_c 20u
Vnl1  nl_o1 hn 0
Vnl2  nl_o2 hn 0

Xnr   nr_g nr_c nr_o1 0 0 cascode_nfet_reference
Inr   vdd nr_g 10u
Inrb  vdd nr_c 10u
Vnr1  nr_o1 hn 0

* pfet mirrors, source and body at vdd
Xps   ps_g ps_c ps_o1 ps_o2 vdd vdd cascode_pfet_small
Ips   ps_g 0 2u
Ipsb  ps_c 0 2u
Vps1  ps_o1 hp 0
Vps2  ps_o2 hp 0

Xpm   pm_g pm_c pm_o1 pm_o2 pm_o3 pm_o4 vdd vdd cascode_pfet_medium
Ipm   pm_g 0 10u
Ipmb  pm_c 0 10u
Vpm1  pm_o1 hp 0
Vpm2  pm_o2 hp 0
Vpm3  pm_o3 hp 0
Vpm4  pm_o4 hp 0

Xpl   pl_g pl_c pl_o1 pl_o2 vdd vdd cascode_pfet_large
Ipl   pl_g 0 20u
Iplb  pl_c 0 20u
Vpl1  pl_o1 hp 0
Vpl2  pl_o2 hp 0

Xpr   pr_g pr_c pr_o1 vdd vdd cascode_pfet_reference
Ipr   pr_g 0 10u
Iprb  pr_c 0 10u
Vpr1  pr_o1 hp 0

* row of four source outputs on the medium pfet mirror's gate lines
Xrow  pm_g pm_c row_o1 vdd pm_g pm_c row_o2 vdd pm_g pm_c row_o3 vdd pm_g pm_c row_o4 vdd vdd cascode_pfet_row
Vrow1 row_o1 hp 0
Vrow2 row_o2 hp 0
Vrow3 row_o3 hp 0
Vrow4 row_o4 hp 0

* row of four sink outputs on the nfet reference's gate lines
Xnrow  nr_g nr_c nrow_o1 0 nr_g nr_c nrow_o2 0 nr_g nr_c nrow_o3 0 nr_g nr_c nrow_o4 0 0 cascode_nfet_row
Vnrow1 nrow_o1 hn 0
Vnrow2 nrow_o2 hn 0
Vnrow3 nrow_o3 hn 0
Vnrow4 nrow_o4 hn 0

.control
set small  = ( vns1 vns2 vps1 vps2 )
set medium = ( vnm1 vnm2 vnm3 vnm4 vpm1 vpm2 vpm3 vpm4 vrow1 vrow2 vrow3 vrow4 vnr1 vpr1 vnrow1 vnrow2 vnrow3 vnrow4 )
set large  = ( vnl1 vnl2 vpl1 vpl2 )

* Points every 10 mV, 18 at 0.4 V
tran 0.5m 59m 0 10m
linearize
let first = 18
let last = length(hn) - 1
let middle = floor((v(vdd)[0] / 2 - 0.22) / 0.01 + 0.5)

* Ratio at mid-supply
foreach output $small
    let error = abs(abs(i({$output}))[$&middle] / 2e-6 - 1) * 100
    echo "ratio_error_pct = $&error"
end
foreach output $medium
    let error = abs(abs(i({$output}))[$&middle] / 10e-6 - 1) * 100
    echo "ratio_error_pct = $&error"
end
foreach output $large
    let error = abs(abs(i({$output}))[$&middle] / 20e-6 - 1) * 100
    echo "ratio_error_pct = $&error"
end

* Compliance over 0.4 to 1.4 V of headroom, as a share of the design current
foreach output $small
    let current = abs(i({$output}))[$&first,$&last]
    let change = (vecmax(current) - vecmin(current)) / 2e-6 * 100
    echo "compliance_pct = $&change"
end
foreach output $medium
    let current = abs(i({$output}))[$&first,$&last]
    let change = (vecmax(current) - vecmin(current)) / 10e-6 * 100
    echo "compliance_pct = $&change"
end
foreach output $large
    let current = abs(i({$output}))[$&first,$&last]
    let change = (vecmax(current) - vecmin(current)) / 20e-6 * 100
    echo "compliance_pct = $&change"
end

* Mirror drain-source voltages at both ends, first fingers
foreach end $&first $&last
    foreach cell xns xnm xnl
        let shown = v({$cell}.middle_0_1)[$end] * 1000
        echo "vds_reference_mv = $&shown"
    end
    foreach cell xps xpm xpl
        let shown = (v(vdd)[$end] - v({$cell}.middle_0_1)[$end]) * 1000
        echo "vds_reference_mv = $&shown"
    end

    * Offsets of small and large before medium, which has four outputs
    foreach cell xns xnl
        foreach k 1 2
            let offset = (v({$cell}.middle_{$k}_1)[$end] - v({$cell}.middle_0_1)[$end]) * 1000
            echo "vds_offset_mv = $&offset"
        end
    end
    foreach k 1 2 3 4
        let offset = (v(xnm.middle_{$k}_1)[$end] - v(xnm.middle_0_1)[$end]) * 1000
        echo "vds_offset_mv = $&offset"
    end
    foreach cell xps xpl
        foreach k 1 2
            let offset = (v({$cell}.middle_0_1)[$end] - v({$cell}.middle_{$k}_1)[$end]) * 1000
            echo "vds_offset_mv = $&offset"
        end
    end
    foreach k 1 2 3 4
        let offset = (v(xpm.middle_0_1)[$end] - v(xpm.middle_{$k}_1)[$end]) * 1000
        echo "vds_offset_mv = $&offset"
    end

    * Reference branches last, so that the other figures keep their places
    let shown = v(xnr.middle_0_1)[$end] * 1000
    echo "vds_reference_mv = $&shown"
    let shown = (v(vdd)[$end] - v(xpr.middle_0_1)[$end]) * 1000
    echo "vds_reference_mv = $&shown"
    let offset = (v(xnr.middle_1_1)[$end] - v(xnr.middle_0_1)[$end]) * 1000
    echo "vds_offset_mv = $&offset"
    let offset = (v(xpr.middle_0_1)[$end] - v(xpr.middle_1_1)[$end]) * 1000
    echo "vds_offset_mv = $&offset"
end

* Source outputs over the whole sweep, down to 0.22 V of headroom
foreach output vpm1 vpm2 vpm3 vpm4 vrow1 vrow2 vrow3 vrow4 vpr1
    let current = abs(i({$output}))
    let change = (vecmax(current) - vecmin(current)) / 10e-6 * 100
    echo "source_compliance_pct = $&change"
end
.endc

.end
