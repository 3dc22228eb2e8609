[group]
"signal pair" = ["xmsp", "xmsn"]
"load chain" = ["xrl"]
