"""molar-leapfrog measurement scripts."""
