# one png chunk: length, type, body and the crc of type and body
proc chunk {type body} {
    set length [binary format I [string length $body]]
    return "$length$type$body[binary format I [zlib crc32 $type$body]]"
}
