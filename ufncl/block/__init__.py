"""Place and route of the block, and the comparison of its netlists."""
