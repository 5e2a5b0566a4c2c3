// ============================================================================
// mend.rs  LEF text mended after lef21
// ============================================================================

use lutile::lef::mend;

fn lines(text: &str) -> Vec<String> {
    mend(text).lines().map(|l| l.to_string()).collect()
}

#[test]
fn macro_header_loses_semicolon() {
    assert_eq!(lines("MACRO lu_x ;\n"), ["MACRO lu_x"]);
}

#[test]
fn top_level_site_loses_semicolon() {
    assert_eq!(lines("SITE lu_site ;\n"), ["SITE lu_site"]);
}

#[test]
fn end_line_loses_semicolon() {
    assert_eq!(lines("END lu_x ;\n"), ["END lu_x"]);
}

#[test]
fn class_core_gets_space() {
    assert_eq!(lines("    CLASS CORE;\n"), ["    CLASS CORE ;"]);
}

#[test]
fn inner_site_keeps_semicolon() {
    assert_eq!(lines("MACRO lu_x ;\n    SITE lu_site ;\nEND lu_x ;\n"), ["MACRO lu_x", "    SITE lu_site ;", "END lu_x"]);
}

#[test]
fn whole_library_is_mended_once() {
    let raw = "VERSION 5.8 ;\nSITE lu_site ;\n    CLASS CORE;\n    SIZE 0.46 BY 2.38 ;\nEND lu_site ;\n\
               MACRO lu_x ;\n    CLASS CORE;\n    SITE lu_site ;\n    PIN A\n    END A\nEND lu_x ;\nEND LIBRARY\n";
    let wanted = [
        "VERSION 5.8 ;",
        "SITE lu_site",
        "    CLASS CORE ;",
        "    SIZE 0.46 BY 2.38 ;",
        "END lu_site",
        "MACRO lu_x",
        "    CLASS CORE ;",
        "    SITE lu_site ;",
        "    PIN A",
        "    END A",
        "END lu_x",
        "END LIBRARY",
    ];
    assert_eq!(lines(raw), wanted);
    assert_eq!(mend(&mend(raw)), mend(raw), "mending twice changes the text");
}
