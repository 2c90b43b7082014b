* Ideal bias fixture for block testbenches
.subckt bias_fixture VDD VSS VB PB PC NB NC VREF iu=0.55u vbval=0.16
* NC: self-cascode generator
inc VDD NC {iu}
xnca NC NC ncm VSS sg13_lv_nmos w=2u l=0.5u ng=1
xncb ncm NC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
* NB: wide-swing cascoded reference, NB tied to the cascode drain
inb VDD NB {iu}
xnbc NB NC nbm VSS sg13_lv_nmos w=2u l=0.5u ng=1
xnbm nbm NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1
* PC: self-cascode generator
ipc PC VSS {iu}
xpca PC PC pcm VDD sg13_lv_pmos w=4u l=0.5u ng=1
xpcb pcm PC VDD VDD sg13_lv_pmos w=1u l=2u ng=1
* PB: wide-swing cascoded reference, PB tied to the cascode drain
ipb PB VSS {iu}
xpbc PB PC pbm VDD sg13_lv_pmos w=4u l=0.5u ng=1
xpbm pbm PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1
vref VDD VREF 0.3
vvb VB VSS {vbval}
.ends
