# Design failures

One short note a failure met while building the lane: what was seen, its cause and its fix.
