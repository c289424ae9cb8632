.subckt lavco_div2 vdd vss inp inn iref outp outn

* clock bias
xnref iref iref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 50 uA diode, one clock finger
xcref iref vss cap_cmim w=10u l=10u $ 0.15 pF, quiets the bias node
xrbp iref clkp vss rppd w=0.5u l=38u $ 20 kohm, 40 MHz corner with the coupling cap
xrbn iref clkn vss rppd w=0.5u l=38u $ as xrbp
xccp inp clkp cap_cmim w=11.5u l=11.5u $ 0.2 pF, passes 0.9 of the input to the clock gates
xccn inn clkn cap_cmim w=11.5u l=11.5u $ as xccp
xwcp clkp vss cparasitic c=3f $ estimated clock route
xwcn clkn vss cparasitic c=3f $ estimated clock route

* The clock devices have no common tail, so each latch's current follows the
* clock swing. The rail resistor drops more as that current grows, which keeps
* the output peaks under vdd when a large clock drives the latch.

* latch rail
xrtop vdd rail vss rppd w=4u l=3.7u $ 260 ohm, 141 mV drop at rest with the bleed
xctop rail vss cap_cmim w=40u l=40u $ 2.4 pF, holds the rail through a common-mode step at its clock

* When the buffer is disabled its outputs rise by about 0.3 V together. The first divider draws
* more and its outputs fall together, so the clock devices of the next divider nearly cut off, the
* rail rises and the latch nodes overshoot it by about 60 mV. The standing current and the larger
* rail capacitor keep those nodes under vdd.
xbleed rail iref vss vss sg13_lv_nmos w=4u l=0.13u ng=4 $ 200 uA, 52 mV under vdd with the clock stopped

* master latch, tracks with clkp high
xmct mtrack clkp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ two diode fingers, 85 uA at rest
xmch mhold clkn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ as xmct
xmtp mn outn mtrack vss sg13_lv_nmos w=8u l=0.13u ng=4 $ gm 0.63 mS at rest, gain 1.8 with the load
xmtn mp outp mtrack vss sg13_lv_nmos w=8u l=0.13u ng=4 $ as xmtp
xmhp mn mp mhold vss sg13_lv_nmos w=8u l=0.13u ng=4 $ same as the track pair, regenerates with gain 1.8
xmhn mp mn mhold vss sg13_lv_nmos w=8u l=0.13u ng=4 $ as xmhp
xrmp rail mp vss rppd w=1u l=11u $ 2.9 kohm, free-running output near 1.5 GHz
xrmn rail mn vss rppd w=1u l=11u $ as xrmp
xwmp mp vss cparasitic c=3f $ estimated latch route
xwmn mn vss cparasitic c=3f $ estimated latch route

* slave latch, tracks with clkn high
xsct strack clkn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ two diode fingers, 85 uA at rest
xsch shold clkp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ as xsct
xstp outn mp strack vss sg13_lv_nmos w=8u l=0.13u ng=4 $ gm 0.63 mS at rest, gain 1.8 with the load
xstn outp mn strack vss sg13_lv_nmos w=8u l=0.13u ng=4 $ as xstp
xshp outn outp shold vss sg13_lv_nmos w=8u l=0.13u ng=4 $ same as the track pair, regenerates with gain 1.8
xshn outp outn shold vss sg13_lv_nmos w=8u l=0.13u ng=4 $ as xshp
xrsp rail outp vss rppd w=1u l=11u $ 2.9 kohm, free-running output near 1.5 GHz
xrsn rail outn vss rppd w=1u l=11u $ as xrsp
xwsp outp vss cparasitic c=5f $ estimated route to the next stage
xwsn outn vss cparasitic c=5f $ estimated route to the next stage

.ends
