"""wespa 32 Gb/s PAM4 receiver slice: model, benches and measurements."""
