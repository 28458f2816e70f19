* ckdet: clock-loss timer and REF watch kp_ckdet
* kp_ckdet from {vdd} through 1 ohm and 2 nH; CLK (20 MHz, high for the first half of each period)
* and PD through 100 ohm, 1 ns edges. LOST loads one kit nor2_1 input (kp_seq's reset gate).
* Timeline: PD high 0-1.5 us, CLK held high until 0.725 us and running from 0.75 us; PD low from
* 1.5 us; CLK running to 6.975 us, then held low until 10 us; running again, held high 12-15 us;
* running again; PD high from 16 us; CLK held high from 17.025 us to the end (20 us). Prints (times from VDD/2 crossings):
*   ckdet_timeout_low_us    CLK's last fall (6.975 us) to LOST rising: CLK stopped low
*   ckdet_timeout_high_us   CLK's last rise (12 us) to LOST rising: CLK stopped high
*   ckdet_running_max_v     LOST's highest level over 1.9-6.95 us (PD low, CLK running, 5.05 us)
*   ckdet_release_ns        the clock back: its first edge (a rise at 10 us, a fall at 15 us) to
*                           LOST falling, the larger of the two
*   ckdet_release_rise_ns, ckdet_release_fall_ns   the two
*   ckdet_ipd_na            VDD's average current in PD (LOST's load cell is on VDD too), the
*                           larger of 0.8-1.45 us (CLK running)
*                           and 0.1-0.7 us (CLK held high, from the operating point);
*                           ckdet_ipd_run_na, ckdet_ipd_held_na the two
*   ckdet_pd_lost_min_v     LOST's lowest level 16.1-20 us (PD high, CLK held high from 17 us):
*                           high, the REF watch's start state
*   ckdet_irun_ua           VDD's average current 2-6.9 us (PD low, CLK running)
* A second copy X2, on a supply of its own, shares PD and CLK; its REF is 0 V until 2 us, then
* rises at 0.225 V/us to 0.9 V at 6 us (the first copy's REF is 0.9 V throughout):
*   ckdet_ref_pd_lost_v     X2's LOST 0.4 us after PD falls (1.9 us), REF low: high
*   ckdet_ref_release_ns    PD falling (1.5 us) to the first copy's LOST falling, REF valid
*   ckdet_ref_trip_v        X2's REF where its watch node rl falls: the REF watch's trip
*   ckdet_ref_late_us       X2's watch node rl falling to its LOST falling: the late-REF delay
.include ../spice/kp_ckdet.spice

* supply: {vdd} through 1 ohm and 2 nH
Vsup vsrc 0 {vdd}
Rsup vsrc vl 1
Lsup vl vdd 2n

* PD: high until 1.5 us, high again from 16 us; through 100 ohm, 1 ns edges
Vpd pds 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 16u 0 16.001u {vdd})
Rpd pds pd 100

* CLK: 20 MHz, 1 ns edges, levels 0 and {vdd}, held as in the timeline above; through 100 ohm
Vclk clks 0 pwl(
+ 0 {vdd}  0.725u {vdd}  0.726u 0  0.75u 0  0.751u {vdd}  0.775u {vdd}  0.776u 0  0.8u 0
+ 0.801u {vdd}  0.825u {vdd}  0.826u 0  0.85u 0  0.851u {vdd}  0.875u {vdd}  0.876u 0  0.9u 0
+ 0.901u {vdd}  0.925u {vdd}  0.926u 0  0.95u 0  0.951u {vdd}  0.975u {vdd}  0.976u 0  1u 0
+ 1.001u {vdd}  1.025u {vdd}  1.026u 0  1.05u 0  1.051u {vdd}  1.075u {vdd}  1.076u 0  1.1u 0
+ 1.101u {vdd}  1.125u {vdd}  1.126u 0  1.15u 0  1.151u {vdd}  1.175u {vdd}  1.176u 0  1.2u 0
+ 1.201u {vdd}  1.225u {vdd}  1.226u 0  1.25u 0  1.251u {vdd}  1.275u {vdd}  1.276u 0  1.3u 0
+ 1.301u {vdd}  1.325u {vdd}  1.326u 0  1.35u 0  1.351u {vdd}  1.375u {vdd}  1.376u 0  1.4u 0
+ 1.401u {vdd}  1.425u {vdd}  1.426u 0  1.45u 0  1.451u {vdd}  1.475u {vdd}  1.476u 0  1.5u 0
+ 1.501u {vdd}  1.525u {vdd}  1.526u 0  1.55u 0  1.551u {vdd}  1.575u {vdd}  1.576u 0  1.6u 0
+ 1.601u {vdd}  1.625u {vdd}  1.626u 0  1.65u 0  1.651u {vdd}  1.675u {vdd}  1.676u 0  1.7u 0
+ 1.701u {vdd}  1.725u {vdd}  1.726u 0  1.75u 0  1.751u {vdd}  1.775u {vdd}  1.776u 0  1.8u 0
+ 1.801u {vdd}  1.825u {vdd}  1.826u 0  1.85u 0  1.851u {vdd}  1.875u {vdd}  1.876u 0  1.9u 0
+ 1.901u {vdd}  1.925u {vdd}  1.926u 0  1.95u 0  1.951u {vdd}  1.975u {vdd}  1.976u 0  2u 0
+ 2.001u {vdd}  2.025u {vdd}  2.026u 0  2.05u 0  2.051u {vdd}  2.075u {vdd}  2.076u 0  2.1u 0
+ 2.101u {vdd}  2.125u {vdd}  2.126u 0  2.15u 0  2.151u {vdd}  2.175u {vdd}  2.176u 0  2.2u 0
+ 2.201u {vdd}  2.225u {vdd}  2.226u 0  2.25u 0  2.251u {vdd}  2.275u {vdd}  2.276u 0  2.3u 0
+ 2.301u {vdd}  2.325u {vdd}  2.326u 0  2.35u 0  2.351u {vdd}  2.375u {vdd}  2.376u 0  2.4u 0
+ 2.401u {vdd}  2.425u {vdd}  2.426u 0  2.45u 0  2.451u {vdd}  2.475u {vdd}  2.476u 0  2.5u 0
+ 2.501u {vdd}  2.525u {vdd}  2.526u 0  2.55u 0  2.551u {vdd}  2.575u {vdd}  2.576u 0  2.6u 0
+ 2.601u {vdd}  2.625u {vdd}  2.626u 0  2.65u 0  2.651u {vdd}  2.675u {vdd}  2.676u 0  2.7u 0
+ 2.701u {vdd}  2.725u {vdd}  2.726u 0  2.75u 0  2.751u {vdd}  2.775u {vdd}  2.776u 0  2.8u 0
+ 2.801u {vdd}  2.825u {vdd}  2.826u 0  2.85u 0  2.851u {vdd}  2.875u {vdd}  2.876u 0  2.9u 0
+ 2.901u {vdd}  2.925u {vdd}  2.926u 0  2.95u 0  2.951u {vdd}  2.975u {vdd}  2.976u 0  3u 0
+ 3.001u {vdd}  3.025u {vdd}  3.026u 0  3.05u 0  3.051u {vdd}  3.075u {vdd}  3.076u 0  3.1u 0
+ 3.101u {vdd}  3.125u {vdd}  3.126u 0  3.15u 0  3.151u {vdd}  3.175u {vdd}  3.176u 0  3.2u 0
+ 3.201u {vdd}  3.225u {vdd}  3.226u 0  3.25u 0  3.251u {vdd}  3.275u {vdd}  3.276u 0  3.3u 0
+ 3.301u {vdd}  3.325u {vdd}  3.326u 0  3.35u 0  3.351u {vdd}  3.375u {vdd}  3.376u 0  3.4u 0
+ 3.401u {vdd}  3.425u {vdd}  3.426u 0  3.45u 0  3.451u {vdd}  3.475u {vdd}  3.476u 0  3.5u 0
+ 3.501u {vdd}  3.525u {vdd}  3.526u 0  3.55u 0  3.551u {vdd}  3.575u {vdd}  3.576u 0  3.6u 0
+ 3.601u {vdd}  3.625u {vdd}  3.626u 0  3.65u 0  3.651u {vdd}  3.675u {vdd}  3.676u 0  3.7u 0
+ 3.701u {vdd}  3.725u {vdd}  3.726u 0  3.75u 0  3.751u {vdd}  3.775u {vdd}  3.776u 0  3.8u 0
+ 3.801u {vdd}  3.825u {vdd}  3.826u 0  3.85u 0  3.851u {vdd}  3.875u {vdd}  3.876u 0  3.9u 0
+ 3.901u {vdd}  3.925u {vdd}  3.926u 0  3.95u 0  3.951u {vdd}  3.975u {vdd}  3.976u 0  4u 0
+ 4.001u {vdd}  4.025u {vdd}  4.026u 0  4.05u 0  4.051u {vdd}  4.075u {vdd}  4.076u 0  4.1u 0
+ 4.101u {vdd}  4.125u {vdd}  4.126u 0  4.15u 0  4.151u {vdd}  4.175u {vdd}  4.176u 0  4.2u 0
+ 4.201u {vdd}  4.225u {vdd}  4.226u 0  4.25u 0  4.251u {vdd}  4.275u {vdd}  4.276u 0  4.3u 0
+ 4.301u {vdd}  4.325u {vdd}  4.326u 0  4.35u 0  4.351u {vdd}  4.375u {vdd}  4.376u 0  4.4u 0
+ 4.401u {vdd}  4.425u {vdd}  4.426u 0  4.45u 0  4.451u {vdd}  4.475u {vdd}  4.476u 0  4.5u 0
+ 4.501u {vdd}  4.525u {vdd}  4.526u 0  4.55u 0  4.551u {vdd}  4.575u {vdd}  4.576u 0  4.6u 0
+ 4.601u {vdd}  4.625u {vdd}  4.626u 0  4.65u 0  4.651u {vdd}  4.675u {vdd}  4.676u 0  4.7u 0
+ 4.701u {vdd}  4.725u {vdd}  4.726u 0  4.75u 0  4.751u {vdd}  4.775u {vdd}  4.776u 0  4.8u 0
+ 4.801u {vdd}  4.825u {vdd}  4.826u 0  4.85u 0  4.851u {vdd}  4.875u {vdd}  4.876u 0  4.9u 0
+ 4.901u {vdd}  4.925u {vdd}  4.926u 0  4.95u 0  4.951u {vdd}  4.975u {vdd}  4.976u 0  5u 0
+ 5.001u {vdd}  5.025u {vdd}  5.026u 0  5.05u 0  5.051u {vdd}  5.075u {vdd}  5.076u 0  5.1u 0
+ 5.101u {vdd}  5.125u {vdd}  5.126u 0  5.15u 0  5.151u {vdd}  5.175u {vdd}  5.176u 0  5.2u 0
+ 5.201u {vdd}  5.225u {vdd}  5.226u 0  5.25u 0  5.251u {vdd}  5.275u {vdd}  5.276u 0  5.3u 0
+ 5.301u {vdd}  5.325u {vdd}  5.326u 0  5.35u 0  5.351u {vdd}  5.375u {vdd}  5.376u 0  5.4u 0
+ 5.401u {vdd}  5.425u {vdd}  5.426u 0  5.45u 0  5.451u {vdd}  5.475u {vdd}  5.476u 0  5.5u 0
+ 5.501u {vdd}  5.525u {vdd}  5.526u 0  5.55u 0  5.551u {vdd}  5.575u {vdd}  5.576u 0  5.6u 0
+ 5.601u {vdd}  5.625u {vdd}  5.626u 0  5.65u 0  5.651u {vdd}  5.675u {vdd}  5.676u 0  5.7u 0
+ 5.701u {vdd}  5.725u {vdd}  5.726u 0  5.75u 0  5.751u {vdd}  5.775u {vdd}  5.776u 0  5.8u 0
+ 5.801u {vdd}  5.825u {vdd}  5.826u 0  5.85u 0  5.851u {vdd}  5.875u {vdd}  5.876u 0  5.9u 0
+ 5.901u {vdd}  5.925u {vdd}  5.926u 0  5.95u 0  5.951u {vdd}  5.975u {vdd}  5.976u 0  6u 0
+ 6.001u {vdd}  6.025u {vdd}  6.026u 0  6.05u 0  6.051u {vdd}  6.075u {vdd}  6.076u 0  6.1u 0
+ 6.101u {vdd}  6.125u {vdd}  6.126u 0  6.15u 0  6.151u {vdd}  6.175u {vdd}  6.176u 0  6.2u 0
+ 6.201u {vdd}  6.225u {vdd}  6.226u 0  6.25u 0  6.251u {vdd}  6.275u {vdd}  6.276u 0  6.3u 0
+ 6.301u {vdd}  6.325u {vdd}  6.326u 0  6.35u 0  6.351u {vdd}  6.375u {vdd}  6.376u 0  6.4u 0
+ 6.401u {vdd}  6.425u {vdd}  6.426u 0  6.45u 0  6.451u {vdd}  6.475u {vdd}  6.476u 0  6.5u 0
+ 6.501u {vdd}  6.525u {vdd}  6.526u 0  6.55u 0  6.551u {vdd}  6.575u {vdd}  6.576u 0  6.6u 0
+ 6.601u {vdd}  6.625u {vdd}  6.626u 0  6.65u 0  6.651u {vdd}  6.675u {vdd}  6.676u 0  6.7u 0
+ 6.701u {vdd}  6.725u {vdd}  6.726u 0  6.75u 0  6.751u {vdd}  6.775u {vdd}  6.776u 0  6.8u 0
+ 6.801u {vdd}  6.825u {vdd}  6.826u 0  6.85u 0  6.851u {vdd}  6.875u {vdd}  6.876u 0  6.9u 0
+ 6.901u {vdd}  6.925u {vdd}  6.926u 0  6.95u 0  6.951u {vdd}  6.975u {vdd}  6.976u 0  10u 0
+ 10.001u {vdd}  10.025u {vdd}  10.026u 0  10.05u 0  10.051u {vdd}  10.075u {vdd}  10.076u 0  10.1u 0
+ 10.101u {vdd}  10.125u {vdd}  10.126u 0  10.15u 0  10.151u {vdd}  10.175u {vdd}  10.176u 0  10.2u 0
+ 10.201u {vdd}  10.225u {vdd}  10.226u 0  10.25u 0  10.251u {vdd}  10.275u {vdd}  10.276u 0  10.3u 0
+ 10.301u {vdd}  10.325u {vdd}  10.326u 0  10.35u 0  10.351u {vdd}  10.375u {vdd}  10.376u 0  10.4u 0
+ 10.401u {vdd}  10.425u {vdd}  10.426u 0  10.45u 0  10.451u {vdd}  10.475u {vdd}  10.476u 0  10.5u 0
+ 10.501u {vdd}  10.525u {vdd}  10.526u 0  10.55u 0  10.551u {vdd}  10.575u {vdd}  10.576u 0  10.6u 0
+ 10.601u {vdd}  10.625u {vdd}  10.626u 0  10.65u 0  10.651u {vdd}  10.675u {vdd}  10.676u 0  10.7u 0
+ 10.701u {vdd}  10.725u {vdd}  10.726u 0  10.75u 0  10.751u {vdd}  10.775u {vdd}  10.776u 0  10.8u 0
+ 10.801u {vdd}  10.825u {vdd}  10.826u 0  10.85u 0  10.851u {vdd}  10.875u {vdd}  10.876u 0  10.9u 0
+ 10.901u {vdd}  10.925u {vdd}  10.926u 0  10.95u 0  10.951u {vdd}  10.975u {vdd}  10.976u 0  11u 0
+ 11.001u {vdd}  11.025u {vdd}  11.026u 0  11.05u 0  11.051u {vdd}  11.075u {vdd}  11.076u 0  11.1u 0
+ 11.101u {vdd}  11.125u {vdd}  11.126u 0  11.15u 0  11.151u {vdd}  11.175u {vdd}  11.176u 0  11.2u 0
+ 11.201u {vdd}  11.225u {vdd}  11.226u 0  11.25u 0  11.251u {vdd}  11.275u {vdd}  11.276u 0  11.3u 0
+ 11.301u {vdd}  11.325u {vdd}  11.326u 0  11.35u 0  11.351u {vdd}  11.375u {vdd}  11.376u 0  11.4u 0
+ 11.401u {vdd}  11.425u {vdd}  11.426u 0  11.45u 0  11.451u {vdd}  11.475u {vdd}  11.476u 0  11.5u 0
+ 11.501u {vdd}  11.525u {vdd}  11.526u 0  11.55u 0  11.551u {vdd}  11.575u {vdd}  11.576u 0  11.6u 0
+ 11.601u {vdd}  11.625u {vdd}  11.626u 0  11.65u 0  11.651u {vdd}  11.675u {vdd}  11.676u 0  11.7u 0
+ 11.701u {vdd}  11.725u {vdd}  11.726u 0  11.75u 0  11.751u {vdd}  11.775u {vdd}  11.776u 0  11.8u 0
+ 11.801u {vdd}  11.825u {vdd}  11.826u 0  11.85u 0  11.851u {vdd}  11.875u {vdd}  11.876u 0  11.9u 0
+ 11.901u {vdd}  11.925u {vdd}  11.926u 0  11.95u 0  11.951u {vdd}  11.975u {vdd}  11.976u 0  12u 0
+ 12.001u {vdd}  15u {vdd}  15.001u 0  15.025u 0  15.026u {vdd}  15.05u {vdd}  15.051u 0  15.075u 0
+ 15.076u {vdd}  15.1u {vdd}  15.101u 0  15.125u 0  15.126u {vdd}  15.15u {vdd}  15.151u 0  15.175u 0
+ 15.176u {vdd}  15.2u {vdd}  15.201u 0  15.225u 0  15.226u {vdd}  15.25u {vdd}  15.251u 0  15.275u 0
+ 15.276u {vdd}  15.3u {vdd}  15.301u 0  15.325u 0  15.326u {vdd}  15.35u {vdd}  15.351u 0  15.375u 0
+ 15.376u {vdd}  15.4u {vdd}  15.401u 0  15.425u 0  15.426u {vdd}  15.45u {vdd}  15.451u 0  15.475u 0
+ 15.476u {vdd}  15.5u {vdd}  15.501u 0  15.525u 0  15.526u {vdd}  15.55u {vdd}  15.551u 0  15.575u 0
+ 15.576u {vdd}  15.6u {vdd}  15.601u 0  15.625u 0  15.626u {vdd}  15.65u {vdd}  15.651u 0  15.675u 0
+ 15.676u {vdd}  15.7u {vdd}  15.701u 0  15.725u 0  15.726u {vdd}  15.75u {vdd}  15.751u 0  15.775u 0
+ 15.776u {vdd}  15.8u {vdd}  15.801u 0  15.825u 0  15.826u {vdd}  15.85u {vdd}  15.851u 0  15.875u 0
+ 15.876u {vdd}  15.9u {vdd}  15.901u 0  15.925u 0  15.926u {vdd}  15.95u {vdd}  15.951u 0  15.975u 0
+ 15.976u {vdd}  16u {vdd}  16.001u 0  16.025u 0  16.026u {vdd}  16.05u {vdd}  16.051u 0  16.075u 0
+ 16.076u {vdd}  16.1u {vdd}  16.101u 0  16.125u 0  16.126u {vdd}  16.15u {vdd}  16.151u 0  16.175u 0
+ 16.176u {vdd}  16.2u {vdd}  16.201u 0  16.225u 0  16.226u {vdd}  16.25u {vdd}  16.251u 0  16.275u 0
+ 16.276u {vdd}  16.3u {vdd}  16.301u 0  16.325u 0  16.326u {vdd}  16.35u {vdd}  16.351u 0  16.375u 0
+ 16.376u {vdd}  16.4u {vdd}  16.401u 0  16.425u 0  16.426u {vdd}  16.45u {vdd}  16.451u 0  16.475u 0
+ 16.476u {vdd}  16.5u {vdd}  16.501u 0  16.525u 0  16.526u {vdd}  16.55u {vdd}  16.551u 0  16.575u 0
+ 16.576u {vdd}  16.6u {vdd}  16.601u 0  16.625u 0  16.626u {vdd}  16.65u {vdd}  16.651u 0  16.675u 0
+ 16.676u {vdd}  16.7u {vdd}  16.701u 0  16.725u 0  16.726u {vdd}  16.75u {vdd}  16.751u 0  16.775u 0
+ 16.776u {vdd}  16.8u {vdd}  16.801u 0  16.825u 0  16.826u {vdd}  16.85u {vdd}  16.851u 0  16.875u 0
+ 16.876u {vdd}  16.9u {vdd}  16.901u 0  16.925u 0  16.926u {vdd}  16.95u {vdd}  16.951u 0  16.975u 0
+ 16.976u {vdd}  17u {vdd}  17.001u 0  17.025u 0  17.026u {vdd}
+ )
Rclk clks clk 100

Vrefd refd 0 0.9
Xdut vdd 0 pd clk refd lost kp_ckdet
* LOST's load: the B input of kp_seq's reset gate, a kit nor2_1 (A tied low)
Xld 0 lost 0 0 vdd vdd nld sky130_fd_sc_hd__nor2_1

* X2: REF late, its own supply
Vsup2 vsrc2 0 {vdd}
Rsup2 vsrc2 vl2 1
Lsup2 vl2 vdd2 2n
Vref2 ref2s 0 pwl(0 0 2u 0 6u 0.9)
Rref2 ref2s ref2 1k
X2 vdd2 0 pd clk ref2 lost2 kp_ckdet
Xld2 0 lost2 0 0 vdd2 vdd2 nld2 sky130_fd_sc_hd__nor2_1

.save v(vdd) v(clk) v(pd) v(lost) i(vsup) v(xdut.ta) v(xdut.tb) v(lost2) v(ref2) v(x2.rl)

.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
* analysis inside .control: a .tran line beside the block would run twice
tran 0.5n 20u
let vddm = -1
meas tran vddm avg v(vdd) from=0.1u to=1.45u
let half = vddm/2
* a failed meas keeps its previous value, so each starts at a sentinel and a figure prints only
* if every measurement it uses succeeded
let t_sl = -1
meas tran t_sl when v(clk)=$&half fall=1 td=6.96u
let t_l1 = -1
meas tran t_l1 when v(lost)=$&half rise=1 td=6.96u
let t_r1 = -1
meas tran t_r1 when v(clk)=$&half rise=1 td=9.99u
let t_f1 = -1
meas tran t_f1 when v(lost)=$&half fall=1 td=9.99u
let t_sh = -1
meas tran t_sh when v(clk)=$&half rise=1 td=11.99u
let t_l2 = -1
meas tran t_l2 when v(lost)=$&half rise=1 td=11.99u
let t_r2 = -1
meas tran t_r2 when v(clk)=$&half fall=1 td=14.99u
let t_f2 = -1
meas tran t_f2 when v(lost)=$&half fall=1 td=14.99u
let lrun = -1
meas tran lrun max v(lost) from=1.9u to=6.95u
let lpd = -1
meas tran lpd min v(lost) from=16.1u to=20u
let i_pdr = 1
meas tran i_pdr avg i(vsup) from=0.8u to=1.45u
let i_pdh = 1
meas tran i_pdh avg i(vsup) from=0.1u to=0.7u
let i_run = 1
meas tran i_run avg i(vsup) from=2u to=6.9u
let l2pd = -1
meas tran l2pd find v(lost2) at=1.9u
let t_l1f = -1
meas tran t_l1f when v(lost)=$&half fall=1 td=1.45u
let t_rf = -1
meas tran t_rf when v(x2.rl)=$&half fall=1 td=1.9u
let t_lf = -1
meas tran t_lf when v(lost2)=$&half fall=1 td=1.9u

if t_sl > 0
  if t_l1 > t_sl
    if t_l1 < 9.99e-6
      let ckdet_timeout_low_us = (t_l1 - t_sl)*1e6
      echo "ckdet_timeout_low_us = $&ckdet_timeout_low_us"
    end
  end
end
if t_sh > 0
  if t_l2 > t_sh
    if t_l2 < 14.99e-6
      let ckdet_timeout_high_us = (t_l2 - t_sh)*1e6
      echo "ckdet_timeout_high_us = $&ckdet_timeout_high_us"
    end
  end
end
if lrun > -1
  echo "ckdet_running_max_v = $&lrun"
end
if t_r1 > 0
  if t_f1 > t_r1
    if t_r2 > 0
      if t_f2 > t_r2
        let ckdet_release_rise_ns = (t_f1 - t_r1)*1e9
        let ckdet_release_fall_ns = (t_f2 - t_r2)*1e9
        let ckdet_release_ns = max(ckdet_release_rise_ns, ckdet_release_fall_ns)
        echo "ckdet_release_rise_ns = $&ckdet_release_rise_ns"
        echo "ckdet_release_fall_ns = $&ckdet_release_fall_ns"
        echo "ckdet_release_ns = $&ckdet_release_ns"
      end
    end
  end
end
if lpd > -1
  echo "ckdet_pd_lost_min_v = $&lpd"
end
if i_pdr < 1
  if i_pdh < 1
    let ckdet_ipd_run_na = -i_pdr*1e9
    let ckdet_ipd_held_na = -i_pdh*1e9
    let ckdet_ipd_na = max(ckdet_ipd_run_na, ckdet_ipd_held_na)
    echo "ckdet_ipd_run_na = $&ckdet_ipd_run_na"
    echo "ckdet_ipd_held_na = $&ckdet_ipd_held_na"
    echo "ckdet_ipd_na = $&ckdet_ipd_na"
  end
end
if i_run < 1
  let ckdet_irun_ua = -i_run*1e6
  echo "ckdet_irun_ua = $&ckdet_irun_ua"
end
if l2pd > -1
  echo "ckdet_ref_pd_lost_v = $&l2pd"
end
if t_l1f > 1.5e-6
  let ckdet_ref_release_ns = (t_l1f - 1.5e-6)*1e9
  echo "ckdet_ref_release_ns = $&ckdet_ref_release_ns"
end
if t_rf > 2e-6
  if t_rf < 6e-6
    let ckdet_ref_trip_v = 0.9*(t_rf - 2e-6)/4e-6
    echo "ckdet_ref_trip_v = $&ckdet_ref_trip_v"
    if t_lf > t_rf
      let ckdet_ref_late_us = (t_lf - t_rf)*1e6
      echo "ckdet_ref_late_us = $&ckdet_ref_late_us"
    end
  end
end
.endc
.end
