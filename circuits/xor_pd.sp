* xor_pd
.subckt xor_pd vdd vss a b y
.ends
