* one side of the capacitor array, unit cap_mim_m3_1 1 um x 1 um
* every unit is its own instance so that each gets its own mismatch draw
* the drawn cell is layout/cdac.py, and its wiring comes from extraction

.subckt cdac_u1 TOP BOT
* 1 um is the smallest capm width, so the unit is the smallest that the kit allows
xc TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends cdac_u1

.subckt cdac_u2 TOP BOT
x0 TOP BOT cdac_u1
x1 TOP BOT cdac_u1
.ends cdac_u2

.subckt cdac_u4 TOP BOT
x0 TOP BOT cdac_u2
x1 TOP BOT cdac_u2
.ends cdac_u4

.subckt cdac_u8 TOP BOT
x0 TOP BOT cdac_u4
x1 TOP BOT cdac_u4
.ends cdac_u8

.subckt cdac_u16 TOP BOT
x0 TOP BOT cdac_u8
x1 TOP BOT cdac_u8
.ends cdac_u16

.subckt cdac_u32 TOP BOT
x0 TOP BOT cdac_u16
x1 TOP BOT cdac_u16
.ends cdac_u32

.subckt cdac_u64 TOP BOT
x0 TOP BOT cdac_u32
x1 TOP BOT cdac_u32
.ends cdac_u64

.subckt cdac_u128 TOP BOT
x0 TOP BOT cdac_u64
x1 TOP BOT cdac_u64
.ends cdac_u128

.subckt cdac_u256 TOP BOT
x0 TOP BOT cdac_u128
x1 TOP BOT cdac_u128
.ends cdac_u256

.subckt cdac_u512 TOP BOT
x0 TOP BOT cdac_u256
x1 TOP BOT cdac_u256
.ends cdac_u512

.subckt cdac_u1024 TOP BOT
x0 TOP BOT cdac_u512
x1 TOP BOT cdac_u512
.ends cdac_u1024

.subckt cdac TOP B10 B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 PA PB BD VSS

* binary weights
x10 TOP B10 cdac_u1024
x9 TOP B9 cdac_u512
x8 TOP B8 cdac_u256
x7 TOP B7 cdac_u128
x6 TOP B6 cdac_u64
x5 TOP B5 cdac_u32
x4 TOP B4 cdac_u16
x3 TOP B3 cdac_u8
x2 TOP B2 cdac_u4
x1 TOP B1 cdac_u2
x0 TOP B0 cdac_u1

* redundant pair and sampling dummy
xpa TOP PA cdac_u64
xpb TOP PB cdac_u64
xbd TOP BD cdac_u1

* grounded dummies: the ring of a 49 x 49 grid around the 47 x 47 core,
* and the 33 core sites that the 2176 units leave free
xdummy0 VSS VSS cdac_u128
xdummy1 VSS VSS cdac_u64
xdummy2 VSS VSS cdac_u32
xdummy3 VSS VSS cdac_u1

.ends cdac
