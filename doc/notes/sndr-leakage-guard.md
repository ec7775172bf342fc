# SNDR guard against tones off their bin

The first SNDR measurement refused every record whose bins two and three away from the tone stood above -60 dBc, as a tone half a bin off does. The datasheet's SNDR sweep on the model then refused every point from -80 to -35 dBFS, tones that sat exactly on their bin, because their own in-band noise lies above -60 dBc of a small tone. The guard now refuses only bins that stand both above -60 dBc and 20 dB above the median noise bin of the band. A tone of amplitude 5e-5 on its bin in white noise is measured within 0.5 dB of its known SNDR of 24 dB, and a tone 0.48 bin off is still refused at amplitudes of 0.5 and 5e-4 (tests of the SNDR measurement). The sweep of the clean-clone run of b184451 now leaves out only -45 and -40 dBFS at ss_cold, where a spur 20 dB over the floor stands two and three bins from the tone.
