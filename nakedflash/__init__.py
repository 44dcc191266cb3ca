"""nakedflash benches and trim procedure."""
