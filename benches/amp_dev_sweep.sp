* throw-away: read a kit resistor's value from its instances
.subckt tsub a b vss
xro a b vss sky130_fd_pr__res_high_po_5p73 l=1
.ends
v1 in 0 1
xd in mid 0 tsub
r2 mid 0 1k
.control
set num_threads=1
op
print @r.xd.xro.x0.rhead[resistance] @r.xd.xro.x0.rbody[resistance] @r.xd.xro.x0.rbody[i]
let rr = (v(in)-v(mid))/@r.xd.xro.x0.rbody[i]
print rr
show r.xd.xro.x0.rbody
echo "done = 1"
.endc
.end
