"""Two-dimensional electrostatic field solver of a cross-section (graded tensor grid, finite volumes, scipy.sparse)."""
