# xschem comments out the top cell's header and end, and its continuation lines start with "*+".
# They are uncommented, so the netlist is a plain subcircuit that a deck can include.
/^\*\*\.subckt / || (header && /^\*\+/) {
    header = 1
    sub(/^\*\*/, ""); sub(/^\*\+/, "+")
    gsub(/,/, " ")
    gsub(/\[/, ""); gsub(/\]/, "")
    print
    next
}
{ header = 0 }
/^\*\*\.ends/ { print ".ends"; next }
/^\.end$/ { next }
# ngspice cannot name XU[62] in a vector expression, so bus instances become XU_62
/^[A-Za-z]/ {
    sub(/\[/, "_", $1); sub(/\]/, "", $1)
    for (i = 2; i <= NF; i++) {
        if ($i ~ /=/) break
        gsub(/\[/, "", $i); gsub(/\]/, "", $i)
    }
    print
    next
}
{ print }
