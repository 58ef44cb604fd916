# daesense_reference: 60 kOhm read reference

begin_cell daesense_reference

# three 0.69 um xhigh_po segments side by side in one guard ring
device xsegment sky130_fd_pr__res_xhigh_po_0p69 0 0 l 6.34 nx 3 viagb 100

# in series: the first to the second at the bottom, the second to the third at the top
rect metal1 -0.9 -4.5 -0.27 -3.5
rect metal1 0.27 3.5 0.9 4.5

# the last segment's foot to the ring
rect metal1 1.0 -5.8 1.34 -5.0

pin rf metal1 -1.17 4.5 1
pin vss metal1 1.17 -4.5 2
