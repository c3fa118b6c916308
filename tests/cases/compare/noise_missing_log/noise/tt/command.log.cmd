cd /work/main && bash -e -o pipefail -c 'tclsh benches/noise.tcl comparator_conventional'
