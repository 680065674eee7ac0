"""Liberty: the reader (parse), the writer (write) and OpenSTA-style table lookup and path sums (nldm)."""
