* noise.sp  lombias branch current noise at 100 kHz and 1 kHz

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
* The kit draws the body of res_xhigh_po as a voltage-dependent expression,
* which ngspice treats as noiseless (2.58 Mohm showed 1.93 nV/rtHz, not
* 206). Each filter's thermal noise is therefore added as its Norton current
* between reference and line. Rnoise takes the filter's measured resistance,
* Vnoise shorts it, and F copies its noise current times filter_noise.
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
set branches = ( sink1 sink2 sink3 sink4 source1 source2 source3 source4 )
set running = 1

* A starved core reads as almost no noise, and closed fast-settle switches
* take the filters out. The figures are printed only when every branch
* carries 5 to 20 uA and each filter shows 5 to 25 Mohm (a closed switch
* shows kOhm). Otherwise an error line voids the run.
op
foreach branch $branches
  let current_ua = 1e6 * abs(i(v$branch))
  if current_ua < 5 or current_ua > 20
    echo "Error: $branch carries $&current_ua uA at the operating point, outside 5 to 20 uA"
    set running = 0
  end
end

* Filter resistances
ac lin 1 1 1
foreach line p n
  let resistance = abs(v(x1.line_$line) - v(x1.reference_$line))
  let shown = resistance / 1e6
  if resistance < 5e6 or resistance > 25e6
    echo "Error: the $line filter shows $&shown Mohm, outside 5 to 25 Mohm"
    set running = 0
  end
  alter rnoise_$line = $&resistance
end

* Noise, 1 kHz and 100 kHz
if $running
  foreach branch $branches
    destroy all
    noise v(current_$branch) vinput dec 1 1k 100k
    let branch_pa  = 1e12 * noise1.onoise_spectrum[2]
    let flicker_pa = 1e12 * noise1.onoise_spectrum[0]
    print branch_pa flicker_pa
  end
end
.endc

.end
