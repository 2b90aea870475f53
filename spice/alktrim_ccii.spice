.subckt alktrim_ccii VDD VSS Y X Z NB NC

XIN VDD VSS Y X XP XN NB NC alktrim_tl_input

* P MIRROR
XMP1 P1 XP VDD VDD sg13_hv_pmos w=84u l=0.7u ng=4 as=30.24p ad=20.16p ps=129.9u pd=86.6u ; 90 uA, gm/ID 8, 59 um^2 against the Z_A offset, which lands on V1 through R1
XMP2 XP PCM P1 VDD sg13_hv_pmos w=80u l=1u ng=4 as=28.8p ad=19.2p ps=122.88u pd=81.92u ; reference cascode, same as XMP4 so P1 and P3 sit at the same VSD
XMP3 P3 XPG VDD VDD sg13_hv_pmos w=84u l=0.7u ng=4 as=30.24p ad=20.16p ps=129.9u pd=86.6u ; 90 uA, gm/ID 8, as XMP1
XMP4 Z PCM P3 VDD sg13_hv_pmos w=80u l=1u ng=4 as=28.8p ad=19.2p ps=122.88u pd=81.92u ; output cascode, gm/ID 7, L 1u for output resistance against VDD

* N MIRROR
XMN1 N1 XN VSS VSS sg13_hv_nmos w=56u l=1.4u ng=4 as=20.16p ad=13.44p ps=86.9u pd=57.92u ; 90 uA, gm/ID 8, 78 um^2 against the Z_A offset
XMN2 XN NCM N1 VSS sg13_hv_nmos w=80u l=1u ng=4 as=28.8p ad=19.2p ps=122.88u pd=81.92u ; reference cascode, gm/ID 12, L 1u against DIBL as XMN4
XMN3 N3 XNG VSS VSS sg13_hv_nmos w=56u l=1.4u ng=4 as=20.16p ad=13.44p ps=86.9u pd=57.92u ; 90 uA, gm/ID 8, as XMN1
XMN4 Z NCM N3 VSS sg13_hv_nmos w=80u l=1u ng=4 as=28.8p ad=19.2p ps=122.88u pd=81.92u ; output cascode, gm/ID 12, L 1u so Z at V2 and XN near 0.9 V leave N1 and N3 at one VDS

* GATE LAG
* Both output gates lag the diodes by about 12 ns at tt through rhigh, whose
* resistance falls by about 2.3 times from slow_cold to fast_hot. The mirror
* delay of the DCCCII moves the other way (6.8 ns to 8.6 ns), so a lag that
* shrinks where the mirror slows lets the fixed leads in the top cell hold Q
* up to code 15 at every corner. Equal lags on both sides keep the XP and XN
* ripple currents cancelling at Z. The resistors are kept near 4 kOhm and the
* lag is taken in the capacitors, because their noise reaches VOUT through the
* mirrors.
XRgp XP XPG VDD rhigh w=2u l=5.73u ; 4.1 kOhm at tt, over an n-well at VDD
XCgp XPG VDD cap_cmim w=38u l=38u ; 2.17 pF, to VDD so XPG follows the supply as XP does
XRgn XN XNG VSS rhigh w=2u l=5.73u ; 4.1 kOhm
XCgn XNG VSS cap_cmim w=37.7u l=37.7u ; 2.13 pF, 40 fF less for the larger N gate

* CASCODE BIAS
XMB1 BN1 NB VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u ; sink unit, 5 uA, gm/ID 11
XMB2 PCM NC BN1 VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u ; cascode unit, gm/ID 19
XMB3 PCM PCM VDD VDD sg13_hv_pmos w=3u l=4u as=1.44p ad=1.44p ps=6.96u pd=6.96u ; gm/ID 3, puts 0.29 to 0.38 V on the P units
XMB4 NCM PCM VDD VDD sg13_hv_pmos w=3u l=4u as=1.44p ad=1.44p ps=6.96u pd=6.96u ; 5 uA copy, gm/ID 3
XMB5 NCM NCM VSS VSS sg13_hv_nmos w=1u l=3u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; gm/ID 4, puts 0.29 to 0.36 V on the N units

* RIPPLE COMPENSATION
* Z sees about 35 fF to VDD-tied nodes. XCz draws a matching current into XN,
* so the N mirror takes it back out of Z. It is larger than 35 fF because it
* also takes up what is left of the XP and XN ripple currents. Its value was
* set by the ripple at the supply and temperature ends of every process.
XCz VDD XN cap_cmim w=6.6u l=6.6u ; 65 fF

* WIRE LOADS
XCw1 XP VDD cparasitic c=20f
XCw2 XN VSS cparasitic c=20f
XCw3 Z VSS cparasitic c=30f
XCw4 PCM VDD cparasitic c=10f
XCw5 NCM VSS cparasitic c=10f
XCw6 XPG VDD cparasitic c=10f
XCw7 XNG VSS cparasitic c=10f

.ends alktrim_ccii
