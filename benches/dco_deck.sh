# deck pieces shared by the DCO benches, sourced with root, cells and vdd set

preamble() {
    cat <<EOF2
$1
.include $SIGNOFF_HEADER
.include $cells
.include $SIGNOFF_NETLIST
.include $root/benches/dco_fixture.sp
EOF2
}

code_sources() {
    local i
    for i in 0 1 2 3 4 5; do echo "vc$i coarse$i 0 0"; done
    for i in 0 1 2 3 4 5 6 7; do echo "vf$i fine$i 0 0"; done
}

set_code() {
    local band=$1 fine=$2 i
    for i in 0 1 2 3 4 5; do
        echo "alter vc$i dc=$(awk -v b=$(( band >> i & 1 )) -v v="$vdd" 'BEGIN { print b * v }')"
    done
    for i in 0 1 2 3 4 5 6 7; do
        echo "alter vf$i dc=$(awk -v b=$(( fine >> i & 1 )) -v v="$vdd" 'BEGIN { print b * v }')"
    done
}

# the running ring from a set state, up to the start of the control block
running_ring() {
    preamble "$1"
    code_sources
    echo "vsupply vdd 0 {vdd}"
    echo "vstart start 0 {vdd}"
    echo ".ic v(p0)=0 v(p4)={vdd} v(p5)={vdd} v(p1)=0 v(p2)=0 v(p6)={vdd} v(p7)={vdd} v(p3)=0"
    echo ".control"
    echo "set noaskquit"
}
