* Gyrex clock buffer

.subckt clock_buffer vdd vss in tap drive out

* ring interface
* The ring copies this stage as its dummy loads, so a change here goes into ring_core too.
xn1 a in vss vss sg13_lv_nmos w=1u l=0.13u
xp1 a in vdd vdd sg13_lv_pmos w=2u l=0.13u

* tap driver
* The PMOS is a little over twice the NMOS to centre the output duty over the corners.
xn2 tap a vss vss sg13_lv_nmos w=3u l=0.13u
xp2 tap a vdd vdd sg13_lv_pmos w=6.8u l=0.13u

* spine driver
xn3 out drive vss vss sg13_lv_nmos w=12u l=0.13u ng=2
xp3 out drive vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4

.ends clock_buffer
