"""pawl-tune benches, measurements and design tools."""
