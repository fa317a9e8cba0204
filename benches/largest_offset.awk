# Largest detector offset among the mismatch samples of values.csv

BEGIN {
    FS = ","
    worst = -1
    if (expected == "") {
        print "largest_offset: give -v expected=N"
        failed = 1
        exit 1
    }
}

# read every sample of the offset_sample row
$1 == "offset_sample" {
    if ($3 !~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/) {
        print "largest_offset: " FILENAME " line " FNR " holds no number: " $3
        failed = 1
        exit 1
    }
    count++
    magnitude = $3 < 0 ? -$3 : $3
    if (magnitude > worst) {
        worst = magnitude
        where = $2
        value = $3
    }
}

END {
    if (failed)
        exit 1
    if (count != expected) {
        print "largest_offset: " count + 0 " samples in " FILENAME ", " expected " expected"
        exit 1
    }
    print "largest offset: " value " mV at " where
}
