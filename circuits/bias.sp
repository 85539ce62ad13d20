.subckt bias VCC VSS VBQ VBRF VBLO VBT VBN

* SUPPLY DIVIDER
* The taps sit slightly high so that they are on target with the nominal base currents
* of the quad, the RF pair and the limiter. About 300 uA keeps their drift over
* temperature within 10 mV.
XRD1 VCC VBLO VSS rppd w=2u l=12.15u b=0
XRD2 VBLO VBQ VSS rppd w=2u l=11.81u b=0
XRD3 VBQ cascode_high VSS rppd w=2u l=5.22u b=0     ; 0.64 of VCC, replica cascode
XRD4 cascode_high VBRF VSS rppd w=2u l=9.03u b=0
XRD5 VBRF cascode_low VSS rppd w=2u l=2.3u b=0      ; 0.50 of VCC, core cascodes
XRD6 cascode_low VSS VSS rppd w=2u l=42.59u b=0
XCQ VBQ VSS cap_cmim w=36u l=36u                    ; 2 pF against LO kickback
XCRF VBRF VSS cap_cmim w=36u l=36u
XCLO VBLO VSS cap_cmim w=36u l=36u

* DELTA-VBE CORE
* Self-heating is off in every HBT of the core and the Vbe branch. Each dissipates
* under 15 uW (well under 0.2 K), and near zero current the thermal node stalled
* ngspice ('timestep too small') in the macro benches.
* Each leg is five repeated units and R1 five repeated strips, so the core runs at
* 21 uA a leg. The diode's gm then settles the 4.7 pF of mirror gates on ptat_gate
* five times as fast after power-up, and the copies still take 4.2 uA a unit. With
* three units the tail was still 1.2% low 0.5 us after a 3.0 V supply at 125 C.
XMP1A ptat_gate ptat_gate VCC VCC sg13_hv_pmos w=10u l=4u ng=1 as=5p ad=5p ps=20.6u pd=20.6u  ; unit, long for matching
XMP1B ptat_gate ptat_gate VCC VCC sg13_hv_pmos w=10u l=4u ng=1 as=5p ad=5p ps=20.6u pd=20.6u
XMP1C ptat_gate ptat_gate VCC VCC sg13_hv_pmos w=10u l=4u ng=1 as=5p ad=5p ps=20.6u pd=20.6u
XMP1D ptat_gate ptat_gate VCC VCC sg13_hv_pmos w=10u l=4u ng=1 as=5p ad=5p ps=20.6u pd=20.6u
XMP1E ptat_gate ptat_gate VCC VCC sg13_hv_pmos w=10u l=4u ng=1 as=5p ad=5p ps=20.6u pd=20.6u
XMP2A base ptat_gate VCC VCC sg13_hv_pmos w=10u l=4u ng=1 as=5p ad=5p ps=20.6u pd=20.6u
XMP2B base ptat_gate VCC VCC sg13_hv_pmos w=10u l=4u ng=1 as=5p ad=5p ps=20.6u pd=20.6u
XMP2C base ptat_gate VCC VCC sg13_hv_pmos w=10u l=4u ng=1 as=5p ad=5p ps=20.6u pd=20.6u
XMP2D base ptat_gate VCC VCC sg13_hv_pmos w=10u l=4u ng=1 as=5p ad=5p ps=20.6u pd=20.6u
XMP2E base ptat_gate VCC VCC sg13_hv_pmos w=10u l=4u ng=1 as=5p ad=5p ps=20.6u pd=20.6u
XQ1A base base VSS VSS npn13G2 Nx=1 selft=0                    ; 2 against 16 cuts the area error
XQ1B base base VSS VSS npn13G2 Nx=1 selft=0
XMC2 ptat_gate cascode_low wide_collector VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=5p ad=5p ps=20.6u pd=20.6u  ; wide, Vgs near threshold
XQ2A wide_collector base wide_emitter VSS npn13G2 Nx=1 selft=0
XQ2B wide_collector base wide_emitter VSS npn13G2 Nx=1 selft=0
XQ2C wide_collector base wide_emitter VSS npn13G2 Nx=1 selft=0
XQ2D wide_collector base wide_emitter VSS npn13G2 Nx=1 selft=0
XQ2E wide_collector base wide_emitter VSS npn13G2 Nx=1 selft=0
XQ2F wide_collector base wide_emitter VSS npn13G2 Nx=1 selft=0
XQ2G wide_collector base wide_emitter VSS npn13G2 Nx=1 selft=0
XQ2H wide_collector base wide_emitter VSS npn13G2 Nx=1 selft=0
XQ2I wide_collector base wide_emitter VSS npn13G2 Nx=1 selft=0
XQ2J wide_collector base wide_emitter VSS npn13G2 Nx=1 selft=0
XQ2K wide_collector base wide_emitter VSS npn13G2 Nx=1 selft=0
XQ2L wide_collector base wide_emitter VSS npn13G2 Nx=1 selft=0
XQ2M wide_collector base wide_emitter VSS npn13G2 Nx=1 selft=0
XQ2N wide_collector base wide_emitter VSS npn13G2 Nx=1 selft=0
XQ2O wide_collector base wide_emitter VSS npn13G2 Nx=1 selft=0
XQ2P wide_collector base wide_emitter VSS npn13G2 Nx=1 selft=0
XR1A wide_emitter VSS VSS rppd w=2u l=24u b=3         ; 55 mV over 13 kohm, 4.2 uA
XR1B wide_emitter VSS VSS rppd w=2u l=24u b=3
XR1C wide_emitter VSS VSS rppd w=2u l=24u b=3
XR1D wide_emitter VSS VSS rppd w=2u l=24u b=3
XR1E wide_emitter VSS VSS rppd w=2u l=24u b=3

* VBE OVER RPPD
* Qa takes a copy of the PTAT current, and the follower holds its Vbe across R2.
XMP3 follower_gate ptat_gate VCC VCC sg13_hv_pmos w=10u l=4u ng=1 as=5p ad=5p ps=20.6u pd=20.6u
XMCA follower_gate cascode_low vbe_collector VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=5p ad=5p ps=20.6u pd=20.6u
XQA vbe_collector vbe_node VSS VSS npn13G2 Nx=1 selft=0
XMF ctat_gate follower_gate vbe_node VSS sg13_hv_nmos w=10u l=1u ng=1 as=5p ad=5p ps=20.6u pd=20.6u  ; hv, so no HBT faces the CTAT mirror

* R2 and the CTAT diode are five repeated units each. Their 42 uA slews the 4.7 pF of
* mirror gates on ctat_gate five times as fast as one unit would after power-up;
* the copies still take 8.3 uA a unit.
XR2A vbe_node VSS VSS rppd w=1u l=31.8u b=9           ; 8.3 uA, twice the PTAT share for zero TC
XR2B vbe_node VSS VSS rppd w=1u l=31.8u b=9
XR2C vbe_node VSS VSS rppd w=1u l=31.8u b=9
XR2D vbe_node VSS VSS rppd w=1u l=31.8u b=9
XR2E vbe_node VSS VSS rppd w=1u l=31.8u b=9
XMPCA ctat_gate ctat_gate VCC VCC sg13_hv_pmos w=10u l=4u ng=1 as=5p ad=5p ps=20.6u pd=20.6u
XMPCB ctat_gate ctat_gate VCC VCC sg13_hv_pmos w=10u l=4u ng=1 as=5p ad=5p ps=20.6u pd=20.6u
XMPCC ctat_gate ctat_gate VCC VCC sg13_hv_pmos w=10u l=4u ng=1 as=5p ad=5p ps=20.6u pd=20.6u
XMPCD ctat_gate ctat_gate VCC VCC sg13_hv_pmos w=10u l=4u ng=1 as=5p ad=5p ps=20.6u pd=20.6u
XMPCE ctat_gate ctat_gate VCC VCC sg13_hv_pmos w=10u l=4u ng=1 as=5p ad=5p ps=20.6u pd=20.6u
XCF follower_gate VSS cap_cmim w=11.5u l=11.5u        ; 0.2 pF, dominant pole of the Vbe follower loop

* VBN
XMPNP VBN ptat_gate VCC VCC sg13_hv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u  ; 4 units of each share, 50 uA
XMPNC VBN ctat_gate VCC VCC sg13_hv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMNN VBN VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=5p ad=5p ps=20.6u pd=20.6u

* TAIL REPLICA
* The follower closes the loop around the replica, so the tail base current never
* reaches the 375 uA leg. The capacitor on the high-impedance drain sets the dominant pole.
XMPRP replica_drain ptat_gate VCC VCC sg13_hv_pmos w=300u l=4u ng=30 as=60p ad=57p ps=332u pd=311.4u  ; 30 units of each share, 375 uA
XMPRC replica_drain ctat_gate VCC VCC sg13_hv_pmos w=300u l=4u ng=30 as=60p ad=57p ps=332u pd=311.4u
XMCR replica_drain cascode_high replica_collector VSS sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u  ; collector 0.8 to 1.2 V
XQR replica_collector VBT replica_emitter VSS npn13G2 Nx=2    ; one tail device
XRR replica_emitter VSS VSS rppd w=2u l=1u b=0
XMB VCC replica_drain VBT VSS sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XMBS VBT VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=1p ad=1p ps=4.6u pd=4.6u  ; 10 uA follower bias
XCR replica_drain VSS cap_cmim w=50u l=50u                ; 3.7 pF, settles in 6 ns without ringing

* START-UP
* The kick stays high until the sensed PTAT current outweighs the pull-up, at a quarter
* to a half of its final value. The loop regenerates from there, so the kick cannot release
* a half-started core.
XMPSS sense ptat_gate VCC VCC sg13_hv_pmos w=5u l=4u ng=1 as=2.5p ad=2.5p ps=10.6u pd=10.6u
XMSS sense sense VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.5p ad=0.5p ps=2.6u pd=2.6u
XMSK kick sense VSS VSS sg13_hv_nmos w=8u l=2u ng=1 as=4p ad=4p ps=16.6u pd=16.6u  ; 8 times the sensed 2 uA
XMSU kick VSS VCC VCC sg13_hv_pmos w=0.5u l=10u ng=1 as=0.25p ad=0.25p ps=1.6u pd=1.6u   ; 3 to 6 uA pull-up
XMSI ptat_gate kick kick_source VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.5p ad=0.5p ps=2.6u pd=2.6u
XRSI kick_source VSS VSS rppd w=1u l=20u b=0              ; limits the kick current

* DUMMIES
* A ring of HBTs round the 2:16 array, a unit at each end of the mirror row and a strip
* at each end of the divider, R1 and R2 rows, each with all its terminals on one supply.
XDQ1 VSS VSS VSS VSS npn13G2 Nx=1
XDQ2 VSS VSS VSS VSS npn13G2 Nx=1
XDQ3 VSS VSS VSS VSS npn13G2 Nx=1
XDQ4 VSS VSS VSS VSS npn13G2 Nx=1
XDQ5 VSS VSS VSS VSS npn13G2 Nx=1
XDQ6 VSS VSS VSS VSS npn13G2 Nx=1
XDQ7 VSS VSS VSS VSS npn13G2 Nx=1
XDQ8 VSS VSS VSS VSS npn13G2 Nx=1
XDQ9 VSS VSS VSS VSS npn13G2 Nx=1
XDQ10 VSS VSS VSS VSS npn13G2 Nx=1
XDQ11 VSS VSS VSS VSS npn13G2 Nx=1
XDQ12 VSS VSS VSS VSS npn13G2 Nx=1
XDQ13 VSS VSS VSS VSS npn13G2 Nx=1
XDQ14 VSS VSS VSS VSS npn13G2 Nx=1
XDQ15 VSS VSS VSS VSS npn13G2 Nx=1
XDQ16 VSS VSS VSS VSS npn13G2 Nx=1
XDQ17 VSS VSS VSS VSS npn13G2 Nx=1
XDQ18 VSS VSS VSS VSS npn13G2 Nx=1
XDQ19 VSS VSS VSS VSS npn13G2 Nx=1
XDQ20 VSS VSS VSS VSS npn13G2 Nx=1
XDQ21 VSS VSS VSS VSS npn13G2 Nx=1
XDQ22 VSS VSS VSS VSS npn13G2 Nx=1
XDQ23 VSS VSS VSS VSS npn13G2 Nx=1
XDQ24 VSS VSS VSS VSS npn13G2 Nx=1
XDQ25 VSS VSS VSS VSS npn13G2 Nx=1
XDQ26 VSS VSS VSS VSS npn13G2 Nx=1
XDP1 VCC VCC VCC VCC sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XDP2 VCC VCC VCC VCC sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XDRD1 VSS VSS VSS rppd w=2u l=12u b=0
XDRD2 VSS VSS VSS rppd w=2u l=12u b=0
XDR1A VSS VSS VSS rppd w=2u l=24u b=3
XDR1B VSS VSS VSS rppd w=2u l=24u b=3
XDR2A VSS VSS VSS rppd w=1u l=31.8u b=9
XDR2B VSS VSS VSS rppd w=1u l=31.8u b=9

.ends bias
