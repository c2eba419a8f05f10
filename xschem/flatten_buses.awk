/^\*\*\.subckt / {
    gsub(/,/, " ")
    gsub(/\[/, ""); gsub(/\]/, "")
    print
    next
}
/^[A-Za-z]/ {
    for (i = 2; i <= NF; i++) {
        if ($i ~ /=/) break
        gsub(/\[/, "", $i); gsub(/\]/, "", $i)
    }
    print
    next
}
{ print }
