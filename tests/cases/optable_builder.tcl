# optable test case: one table builder, started twice at once by optable.test.
# Arguments: the sizer folder, the scratch root of the cache, a file that it
# writes when ready, a file that it waits for, the model, process and temperature.
# It builds that one table with one ngspice run at a time and exits 0, or
# prints the error and exits 1.
lassign $argv sizer root ready go model process temperature
lappend auto_path $sizer
package require searchsizer::optable

# the kit's checksum takes some seconds, so it is taken before the start line
searchsizer::optable::checksum
set ::searchsizer::optable::job_most 1
close [open $ready w]
for {set wait 0} {![file exists $go]} {incr wait} {
    if {$wait > 1200} {
        puts "builder [pid]: no start after 60 s"
        exit 1
    }
    after 50
}
if {[catch {
    searchsizer::optable::build $root [list [list $process $temperature]] \
        [list apply {{line} {puts "builder [pid]: $line"}}] [list $model]
} message]} {
    puts "builder [pid]: $message"
    exit 1
}
puts "builder [pid]: done"
exit 0
