* Junction areas and perimeters of a FinFET's source and drain, from the kit's pitches
*
* The kit netlist gives a 3-fin device W = 81 nm, so one fin takes 27 nm of width, and two
* gates of one cell sit 54 nm apart, so a diffusion between neighbouring gates of 20 nm length
* is 34 nm long. Each source and drain is taken as its own unshared diffusion, nfin fins wide
* and 34 nm long, with the whole rectangle as its perimeter. The kit's BSIM-CMG cards give no
* junction geometry, and the model's defaults of zero would leave every junction out.
.param fin_pitch=27n gate_pitch=54n gate_length_min=20n
.param diffusion_length={gate_pitch-gate_length_min}
.func junction_area(fins) {fins*fin_pitch*diffusion_length}
.func junction_perimeter(fins) {2*(fins*fin_pitch+diffusion_length)}
