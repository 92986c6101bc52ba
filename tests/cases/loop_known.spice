* two transconductance stages in a loop, already cut at node n and probed as the loop benches do

.subckt known_loop ref
g1 m ref n_load ref 1m
r1 m ref 10k
c1 m ref 1p
rl n_load ref 20k
cl n_load ref 3p
g2 ref n m ref 2m
rd n ref 5k
cd n ref 2p
vloop_n n_load n dc 0 ac 0
iloop_n 0 n dc 0 ac 0
.ends known_loop
