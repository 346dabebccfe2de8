"""Device primitives: MOS strips and well and substrate ties."""
