# Copy error, attempt 4: headroom at the corners

The loop bench at the five corners then put the OTA tail 37 mV out of saturation at ss_hot and 100 uA. The tail, its diode and the follower sinks went to W/L 3, the followers to W/L 0.6 and the cascode to W/L 24, and footers were added under the tail and sinks for power-down. The wider cascode raises gc, which gives the output-side input device its margin back at 100 uA, but moves the zero-offset point of the OTA up, so the error at 4 uA grew.
