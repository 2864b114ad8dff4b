# DEFAULT LOOP
# Two delaying integrators and a one-bit quantizer. With the quantizer's gain free the NTF is (1 - 1/z)^2, the
# bitstream of the Boser-Wooley gains of 0.5 and 0.5 at half their swing in the first integrator.
[loop
a = [0.25, 0.5] # sensor into the first integrator, first state into 