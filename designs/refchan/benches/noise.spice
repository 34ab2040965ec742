refchan bench: output noise
* .noise at out referred to the sensor current source, integrated over
* 1 kHz - 10 GHz: the band holds everything the channel passes (its
* high-pass corner is near 1 MHz and its low-pass near 300 MHz), so the
* figure is the rms a discriminator at out sees. Writes onoise.txt (the
* output noise density) for the datasheet. Probes only the pins, so the
* schematic and extracted views run the same deck.
* @measures vnoise_rms
Vdd vdd 0 {vdd}
Vref vref 0 1.5
Ib 0 ib 10u
Cd in 0 6p
Iin in 0 dc 0 ac 1
Xch in out vref ib vdd 0 refchan
Cdisc out 0 50f
.control
noise v(out) Iin dec 20 1k 10g
* the spectrum is in the analysis' first plot (noise leaves its totals plot current)
setplot noise1
wrdata onoise.txt onoise_spectrum
setplot noise2
let vnoise_rms = onoise_total
.endc
.end
