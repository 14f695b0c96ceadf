# RF device sizes, read by the xschem leaves and by tcl/receiver.tcl
# (width and length in um)
array set rf_device {
    det_w   7.0
    det_l   0.18
    det_nf  7
    rep_w   3.0
    rep_l   0.18
    rep_nf  3
}

# Geometry of one RF device for an xschem tcleval() attribute, for example
# rf_geometry ad det returns the drain area of the detector device.
proc rf_geometry {key prefix {drain inner}} {
    global rf_device
    if {$key in {w l nf}} {
        return $rf_device(${prefix}_$key)
    }
    return [format %.6g [rfmos::get $key $rf_device(${prefix}_w) $rf_device(${prefix}_l) $rf_device(${prefix}_nf) $drain]]
}
