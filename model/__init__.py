"""The bit-by-bit model of the lane: block tables from simulations at a corner, the replica and
its comparator, the driver and channel responses, the link, the drift counts and the model bench."""
