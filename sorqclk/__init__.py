"""sorqclk measurement and model package."""
