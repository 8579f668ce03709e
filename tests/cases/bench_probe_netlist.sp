* Nested cells for the HBT probe test: two devices at the top, one in a child with an internal node
.subckt pair c b e vss
xq1 c b mid vss npn13G2 Nx=2
xr1 mid e vss rppd w=1u l=2u
.ends pair
.subckt top in out vcc vss
xq0 vcc in out vss npn13G2 Nx=1
xp out in vss vss pair
xq2 vcc out vss vss npn13G2 Nx=4
.ends top
