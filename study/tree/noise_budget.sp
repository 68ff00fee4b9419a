* noise_budget.sp  per-device noise of the worst sink and source

* The circuit and guards of benches/noise.sp. The four branches of a row are
* alike, so sink1 and source1 stand for their rows. The trailing 1 of each
* noise line keeps every device's contribution in the spectrum plot, which
* is written to noise_sink1.raw and noise_source1.raw in the run folder for
* study/tree/budget.tcl.
.param filter_noise = 1

Vsupply  vdd     0 {vdd}
Vtrim2   trim[2] 0 {vdd}
Vtrim1   trim[1] 0 0
Vtrim0   trim[0] 0 0
Vpd_core pd_core 0 0
Vpd_out  pd_out  0 0
Vsettle  settle  0 0

* Outputs held at 0.9 V
Vhold    hold    0    0.9
Vsink1   sink1   hold 0
Vsink2   sink2   hold 0
Vsink3   sink3   hold 0
Vsink4   sink4   hold 0
Vsource1 source1 hold 0
Vsource2 source2 hold 0
Vsource3 source3 hold 0
Vsource4 source4 hold 0

* Branch currents as voltages
Hsink1   current_sink1   0 Vsink1   1
Hsink2   current_sink2   0 Vsink2   1
Hsink3   current_sink3   0 Vsink3   1
Hsink4   current_sink4   0 Vsink4   1
Hsource1 current_source1 0 Vsource1 1
Hsource2 current_source2 0 Vsource2 1
Hsource3 current_source3 0 Vsource3 1
Hsource4 current_source4 0 Vsource4 1

X1 vdd 0 trim[2] trim[1] trim[0] pd_core pd_out settle sink1 sink2 sink3 sink4 source1 source2 source3 source4 lombias

* Filter resistor noise
* ngspice gives the kit's res_xhigh_po next to no thermal noise, so each
* filter's noise is added as its Norton current between reference and line,
* as in the bench. Rnoise takes the filter's measured resistance.
Rnoise_p noise_p        0         1meg
Vnoise_p noise_p        0         0
Fnoise_p x1.reference_p x1.line_p Vnoise_p {filter_noise}
Rnoise_n noise_n        0         1meg
Vnoise_n noise_n        0         0
Fnoise_n x1.reference_n x1.line_n Vnoise_n {filter_noise}

* Filter resistance probes
Iprobe_p x1.line_p 0 dc 0 ac 1
Iprobe_n x1.line_n 0 dc 0 ac 1

* Noise input, to which no figure is referred
Vinput input 0 dc 0 ac 1
Rinput input 0 1k

.control
set filetype = ascii
set branches = ( sink1 sink2 sink3 sink4 source1 source2 source3 source4 )
set running = 1

* Operating point guard, as in the bench
op
foreach branch $branches
  let current_ua = 1e6 * abs(i(v$branch))
  if current_ua < 5 or current_ua > 20
    echo "Error: $branch carries $&current_ua uA at the operating point, outside 5 to 20 uA"
    set running = 0
  end
end

* Mirror transconductance of sink1 and source1, twelve fingers each
* The probes name schematic devices, so the deck runs with --schematic.
let sink_gm_us   = 0
let source_gm_us = 0
let finger       = 1
while finger <= 12
  let sink_gm_us   = sink_gm_us   + 1e6 * @m.x1.xsinks.x1.xm1_{$&finger}.msky130_fd_pr__nfet_01v8[gm]
  let source_gm_us = source_gm_us + 1e6 * @m.x1.xsources.x1.xm1_{$&finger}.msky130_fd_pr__pfet_01v8[gm]
  let finger       = finger + 1
end
print sink_gm_us source_gm_us

* Filter resistances, p then n
ac lin 1 1 1
foreach line p n
  let resistance  = abs(v(x1.line_$line) - v(x1.reference_$line))
  let filter_mohm = resistance / 1e6
  if resistance < 5e6 or resistance > 25e6
    echo "Error: the $line filter shows $&filter_mohm Mohm, outside 5 to 25 Mohm"
    set running = 0
  end
  print filter_mohm
  alter rnoise_$line = $&resistance
end

* Line capacitances at 100 kHz, p then n
* Each is |Im(1/Z)|/w of the line's impedance, read through its 1 A probe.
ac lin 1 100k 100k
foreach line p n
  let line_pf = 1e12 * abs(imag(1 / v(x1.line_$line))) / (2 * pi * 1e5)
  print line_pf
end

* Spectra of sink1 and source1, 1 kHz to 100 kHz
* The plot is written before the figures, so that they stay out of it.
if $running
  foreach branch sink1 source1
    destroy all
    noise v(current_$branch) vinput dec 1 1k 100k 1
    setplot noise1
    write noise_{$branch}.raw
    let branch_pa  = 1e12 * onoise_spectrum[2]
    let flicker_pa = 1e12 * onoise_spectrum[0]
    print branch_pa flicker_pa
  end
end
.endc

.end
