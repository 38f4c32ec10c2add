* stimulus times and amplitudes, read by the decks and by femeas.post
* plain numbers only, one name=value a word, so that both can parse them

* pulse: 2 ns charges after READY, the second 1 us after the first
.param t_charge=2u t_repeat=3u

* linearity: zero-input record, then triangles 1.2 us apart
.param t_zero=2.1u t_triangle=3.3u t_spacing=1.2u
.param i_tri1=2.5u i_tri2=25u i_tri3=50u i_tri4=100u i_tri5=150u i_tri6=200u i_tri7=250u

* noise: a triangle small enough for the small-signal gain, run again at half its current
.param t_noise_triangle=100n i_noise_triangle=1u
