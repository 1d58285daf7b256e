# Puts a text chunk with a comment into a PNG file, after its header chunk.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/png_note.tcl FILE COMMENT"
    exit 1
}
lassign $argv path comment
set channel [open $path rb]
set data [read $channel]
close $channel
if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $data 12 15] ne "IHDR"} {
    puts stderr "png_note: $path is not a PNG file"
    exit 1
}

# The header chunk is 13 bytes of data with its length, type and CRC.
set text "Comment\x00$comment"
set chunk [binary format I [string length $text]]tEXt$text[binary format I [zlib crc32 tEXt$text]]
set channel [open $path wb]
puts -nonewline $channel [string range $data 0 32]$chunk[string range $data 33 end]
close $channel
