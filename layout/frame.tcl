# ------------------------------------------------------------------------
# frame.tcl   common width and edge ports of the column cells
# ------------------------------------------------------------------------
# From the pixel side down the cells stand as elvs_sscmp, elvs_sacmp,
# elvs_sample, elvs_dac_array, elvs_dac_switch and elvs_mux, each
# frame_width wide. A port is a shape on its layer that touches the
# cell's edge over its whole width, centred on x, so that the same port
# of the cell across the edge meets it. Every cell sources this file.

set frame_width 100.0

# ------------------------------------------------------------------------
# channel along the right edge
# ------------------------------------------------------------------------
# Metal2 lines that run from the logic below the bank up to the cell that
# takes them, with vss and vdda as their outer shields: net x width
set frame_channel {
    vss      88.6  0.6
    vcm      89.6  0.3
    vref0    90.4  0.3
    trk      91.2  0.3
    hold     92.0  0.3
    xrst     92.8  0.3
    saclk    93.6  0.3
    outp     94.4  0.3
    outn     95.2  0.3
    az       96.0  0.3
    selramp  96.8  0.3
    ssen     97.6  0.3
    ss_out   98.4  0.3
    vdda     99.3  0.6
}

# ------------------------------------------------------------------------
# edges
# ------------------------------------------------------------------------
# Each edge lists its ports besides the channel: net layer x width. The
# channel nets that cross an edge are named in channel.

# below elvs_mux, from the drivers
set frame_edge(core_bottom,channel) {vss trk hold xrst saclk outp outn az selramp ssen ss_out vdda}
set frame_edge(core_bottom,ports) {
    b0     m2   3.470  0.2
    b1     m2   8.600  0.2
    b2     m2  13.730  0.2
    b3     m2  18.860  0.2
    b4     m2  23.990  0.2
    b5     m2  29.120  0.2
    trim0  m2  34.750  0.2
    trim1  m2  40.940  0.2
    trim2  m2  47.130  0.2
    b6     m2  58.455  0.2
    b7     m2  64.095  0.2
    b8     m2  71.265  0.2
}

# elvs_mux to elvs_dac_switch
set frame_edge(mux_switch,channel) {vss vcm vref0 trk hold xrst saclk outp outn az selramp ssen ss_out vdda}
set frame_edge(mux_switch,ports) [concat $frame_edge(core_bottom,ports) {
    vrl    m4  78.000  0.6
    vrh    m4  82.000  0.6
}]

# elvs_dac_switch to elvs_dac_array
set frame_edge(switch_array,channel) $frame_edge(mux_switch,channel)
set frame_edge(switch_array,ports) {
    p0     m2   4.630  0.2
    p1     m2   9.760  0.2
    p2     m2  14.890  0.2
    p3     m2  20.020  0.2
    p4     m2  25.150  0.2
    p5     m2  30.280  0.2
    l      m6  38.900  1.64
    t1     m5  41.720  2.34
    t0     m5  45.000  2.34
    t2     m5  48.280  2.34
    p6     m2  59.615  0.2
    p7     m2  65.255  0.2
    p8     m2  72.425  0.2
    vrl    m4  78.000  0.6
    x      m7  85.000  2.0
}

# elvs_dac_array to elvs_sample
set frame_edge(array_sample,channel) $frame_edge(mux_switch,channel)
set frame_edge(array_sample,ports) {
    x      m7  15.000  2.0
}

# elvs_sample to elvs_sacmp
set frame_edge(sample_sacmp,channel) {vss saclk outp outn az selramp ssen ss_out vdda}
set frame_edge(sample_sacmp,ports) {
    vin    m4   1.000  0.3
    x      m6  35.000  2.0
    xr     m6  65.000  2.0
}

# elvs_sacmp to elvs_sscmp
set frame_edge(sacmp_sscmp,channel) {vss az selramp ssen ss_out vdda}
set frame_edge(sacmp_sscmp,ports) {
    vin    m4   1.000  0.3
}

# above elvs_sscmp, from the pixel column and the ramp
set frame_edge(core_top,channel) {}
set frame_edge(core_top,ports) {
    vin    m4   1.000  0.3
    ramp   m4   3.000  0.3
}
