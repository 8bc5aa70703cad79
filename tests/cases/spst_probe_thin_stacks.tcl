# Every source stack from Metal3 to TopMetal2 keeps its metals but only a
# 2 um square of contacts at its right end, one TopVia2 cut, which DRC and
# LVS both accept
rename gintar::stack gintar::stack_drawn

proc gintar::stack {low high x0 y0 x1 y1} {
    if {$low != 3 || $high != 7} {
        return [gintar::stack_drawn $low $high $x0 $y0 $x1 $y1]
    }
    for {set level 3} {$level <= 7} {incr level} {
        set grow [expr {$level >= 5 ? 0.45 : 0.1}]
        gintar::metal $level [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }
    set middle [expr {($y0 + $y1) / 2.0}]
    return [gintar::stack_drawn 3 7 [expr {$x1 - 2.0}] [expr {$middle - 1.0}] $x1 [expr {$middle + 1.0}]]
}
