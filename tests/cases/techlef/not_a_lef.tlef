This is a plain text file and no tech LEF.
