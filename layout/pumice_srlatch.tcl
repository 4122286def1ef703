set name pumice_srlatch
cellname rename (UNNAMED) $name
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# The LAT_P half is drawn at negative x and mirrored about x = 0 into the LAT_N half, so both latch
# outputs see the same wiring. Only the cross-coupling wires of Q and QB differ between the halves.
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc pin {net layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
    port make
}

# li1 to metal1 cut
proc via {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# poly contact on a gate column, with its poly pad
proc gate_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# GATE TRACKS
set row1 0.40
set row2 0.80
set row3 1.20

# DIFFUSION
# NAND gates share the VDD and VSS contacts on the axis. Each buffer pair shares a diffusion that
# steps in width between its two gates. Its supply contact is moved 25 nm toward the wider device,
# which then encloses the contact over its full width.
both ndiff -1.145 -1.5 0 0
both pdiff -1.145 1.55 0 3.55
both ndiff -2.745 -0.42 -1.455 0
both ndiff -2.2 -1.0 -1.455 0
both pdiff -2.955 1.55 -1.455 1.97
both pdiff -2.955 1.55 -2.0 3.23

# GATES
# The first pfet is low-threshold, 0.35 um long. Its gate ends 0.415 um from the second pfet's gate on
# the shared diffusion (lvtn.3b), so the column widens to the outside above the nfet.
both poly -2.425 -0.55 -2.275 1.42
both poly -2.69 1.22 -2.34 3.36
both pfetlvt -2.69 1.55 -2.34 3.23
both poly -1.925 -1.13 -1.775 2.10
foreach x {-0.75 -0.25} {
    both poly [expr {$x - 0.075}] -1.63 [expr {$x + 0.075}] 3.68
}

# DIFFUSION CONTACTS
both ndc -2.685 -0.36 -2.515 -0.06
both pdc -2.915 1.61 -2.745 3.17
both ndc -2.16 -0.94 -1.99 -0.06
both pdc -2.21 1.61 -2.04 3.17
both ndc -1.685 -0.94 -1.515 -0.06
both pdc -1.685 1.61 -1.515 1.91
foreach x {-1.0 0} {
    both ndc [expr {$x - 0.085}] -1.44 [expr {$x + 0.085}] -0.06
}
foreach x {-1.0 -0.5 0} {
    both pdc [expr {$x - 0.085}] 1.61 [expr {$x + 0.085}] 3.49
}

# NWELL AND ITS TAP
rect nwell -3.135 1.37 3.135 4.47
rect nsd -2.6 3.95 2.6 4.29
rect nsc -2.48 4.035 2.48 4.205
rect li -2.6 3.95 2.6 4.29
rect m1 -2.6 3.95 2.6 4.29
rect mcon -2.4 4.035 2.4 4.205

# GUARD RING
foreach {x1 y1 x2 y2} {-3.61 -2.34 3.61 -2.0  -3.61 4.81 3.61 5.15
                       -3.61 -2.0 -3.27 4.81  3.27 -2.0 3.61 4.81} {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
}
rect psc -3.44 -2.255 3.44 -2.085
rect psc -3.44 4.895 3.44 5.065
both psc -3.525 -1.87 -3.355 4.68
rect m1 -3.61 -2.34 3.61 -2.0
rect mcon -3.4 -2.255 3.4 -2.085

# SUPPLY STRAPS
both li -2.16 -2.0 -1.99 0.02
both li -0.085 -2.0 0.085 0.02
both li -2.21 1.53 -2.04 3.95
foreach x {-1.0 0} {
    both li [expr {$x - 0.085}] 1.53 [expr {$x + 0.085}] 3.95
}

# BUFFER OUTPUTS
both li -2.685 -0.44 -2.515 0.02
both li -2.915 1.53 -2.745 3.25
both li -1.685 -1.02 -1.515 0.02
both li -1.685 1.53 -1.515 2.14
foreach x {-2.6 -1.6} {
    both m1 [expr {$x - 0.115}] -0.355 [expr {$x + 0.115}] 2.115
    via $x -0.21
    via [expr {-$x}] -0.21
}
both m1 -2.945 1.825 -2.485 2.115
foreach x {-2.83 -1.6} {
    via $x 1.97
    via [expr {-$x}] 1.97
}

# LATCH INPUTS
foreach x {-2.35 2.35} {
    gate_contact $x $row1
}
both li -2.515 [expr {$row1 - 0.085}] -2.035 [expr {$row1 + 0.085}]
both m1 -2.265 0.2 -2.035 0.6
via -2.15 $row1
via 2.15 $row1

# FIRST TO SECOND BUFFER
foreach x {-1.85 1.85} {
    gate_contact $x $row2
}
both li -2.685 [expr {$row2 - 0.085}] -1.685 [expr {$row2 + 0.085}]
via -2.6 $row2
via 2.6 $row2

# SECOND BUFFER TO NAND
foreach x {-0.75 0.75} {
    gate_contact $x $row1
}
both li -1.685 [expr {$row1 - 0.085}] -0.585 [expr {$row1 + 0.085}]
via -1.6 $row1
via 1.6 $row1

# NAND OUTPUTS
# Each output leaves its pull-down at x = -1.0 and its pull-ups at x = -0.5 on metal1, and its jog
# takes a different track on each side so that the two cross-coupling wires can pass each other.
both li -1.085 -1.52 -0.915 0.02
both li -0.585 1.53 -0.415 3.57
foreach x {-1.0 1.0} {
    via $x -0.5
}
foreach x {-0.5 0.5} {
    via $x 2.05
}
rect m1 -1.115 -0.645 -0.885 0.915
rect m1 -1.115 0.685 -0.355 0.915
rect m1 -0.615 0.685 -0.385 2.195
rect m1 0.885 -0.645 1.115 1.315
rect m1 0.355 1.085 1.115 1.315
rect m1 0.385 1.085 0.615 2.195

# CROSS-COUPLING
gate_contact 0.25 $row2
rect li -0.585 [expr {$row2 - 0.085}] 0.415 [expr {$row2 + 0.085}]
via -0.5 $row2
gate_contact -0.25 $row3
rect li -0.415 [expr {$row3 - 0.085}] 0.585 [expr {$row3 + 0.085}]
via 0.5 $row3

# PORTS
pin VDD m1 -2.6 3.95 2.6 4.29
pin VSS m1 -3.61 -2.34 3.61 -2.0
pin LAT_P m1 -2.265 0.2 -2.035 0.6
pin LAT_N m1 2.035 0.2 2.265 0.6
pin Q m1 -1.115 -0.645 -0.885 0.685
pin QB m1 0.885 -0.645 1.115 1.085

select top cell
file mkdir build/gds
gds write build/gds/$name.gds
quit -noprompt
