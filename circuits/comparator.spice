.subckt comparator inp inm thp thm clk out vdd vss

* CLOCKED TAIL
XTAIL tail clk vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* INPUT PAIRS
* Both pairs identical and at one common mode, so the trip point is
* the threshold difference. L = 0.5 um for the lower threshold at
* ss_cold. Kept narrow because the other comparator's kickback on the
* shared inputs moved the trip point by 22 mV at w = 2 um.
XSIGP dp inp tail vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSIGM dm inm tail vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XTHM dp thm tail vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XTHP dm thp tail vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* REGENERATIVE LATCH
XLNP xp xm dp vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XLNM xm xp dm vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XLPP xp xm vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XLPM xm xp vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* PRECHARGE
XRXP xp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XRXM xm clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XRDP dp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XRDM dm clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* LATCH NODE BUFFERS
* Identical inverters give xp and xm the same load whatever the SR latch
* holds. A NAND latch read straight from xp and xm loaded them by state
* and gave 38 mV of hysteresis.
XBNP sp xp vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XBPP sp xp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XBNM sm xm vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XBPM sm xm vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* SR LATCH
* Both buffers rest low in reset, so the NOR pair holds the last
* decision until the next evaluation.
XSR1 hold sp held vdd vss comparator_nor
XSR2 held sm hold vdd vss comparator_nor

* OUTPUT BUFFER
XONP out hold vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XOPP out hold vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends comparator

* TWO-INPUT NOR
.subckt comparator_nor y a b vdd vss
XNA y a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XNB y b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XPA mid a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XPB y b mid vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends comparator_nor
