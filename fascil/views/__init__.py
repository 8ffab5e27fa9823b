"""Abstract views of the row cells written from their layout (LEF)."""
