* resistor.sp  thermal noise of a kit filter segment and of the bench's injection

* One filter segment of the kit
Xkit     kit 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
Ikit     kit 0 dc 0 ac 1

* Noiseless 2 Mohm, a B source, with the noise bench's injection across it
Bknown   known 0 i = v(known) / 2e6
Iknown   known 0 dc 0 ac 1
Rnoise   noise 0 1meg
Vnoise   noise 0 0
Fnoise   known 0 Vnoise 1

* Noise input, to which no figure is referred
Vinput   input 0 dc 0 ac 1
Rinput   input 0 1k

.control
* Resistances, 1 A at 1 Hz
ac lin 1 1 1
let kit_resistance   = abs(v(kit))
let known_resistance = abs(v(known))
print kit_resistance known_resistance
alter rnoise = $&known_resistance

* Noise at 1 kHz
noise v(kit) vinput lin 1 1k 1k
let kit_noise = noise1.onoise_spectrum
print kit_noise
destroy all
noise v(known) vinput lin 1 1k 1k
let injected_noise = noise1.onoise_spectrum
print injected_noise
.endc

.end
