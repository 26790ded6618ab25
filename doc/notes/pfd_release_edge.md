# Detector released on the wrong edge

The relock control released pfd_rst on the rising edge of ref_out, together with preset. With the
reference 90 degrees ahead of fb, the ref_out edge that released the detector was itself ignored,
and the fb edge 2 ns later reached the detector alone. DN then stayed on until the next reference
edge, 6 ns later, and the relock pump would have pulled vc1 down by several volts in its first cycle,
the wrong way.

pfd_rst now follows the state on the falling edge of the reference, half a cycle after preset is
released. For any error under half a period the next cycle then starts with both edges still ahead.
The relock control's testbench and the d_cosim fixture expect pfd_rst half a cycle after preset.
