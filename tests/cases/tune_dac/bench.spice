* tuning DAC testbench

* supply, reference and code inputs
Vdd vdd 0 {vdd}
Iref iref_dac 0 {iref}
Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 0
Vc4 code4 0 0
Vc5 code5 0 0
Vhalf half 0 0

* DAC under test
XDAC code0 code1 code2 code3 code4 code5 half iref_dac vbn vdd 0 tune_dac

* tails of the 25 units on vbn
* Their drains sit near the unit's common source, and every draw of their own is off because only the DAC is under test.
Vtails tails 0 {vtail}
XT1 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT2 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT3 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT4 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT5 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT6 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT7 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT8 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT9 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT10 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT11 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT12 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT13 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT14 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT15 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT16 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT17 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT18 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT19 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT20 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT21 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT22 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT23 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT24 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT25 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT26 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT27 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT28 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT29 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT30 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT31 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT32 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT33 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT34 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT35 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT36 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT37 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT38 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT39 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT40 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT41 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT42 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT43 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT44 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT45 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT46 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT47 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT48 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT49 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
XT50 tails vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16 mm_ok=0
