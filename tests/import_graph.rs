use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

type Graph = BTreeMap<String, BTreeSet<String>>;

fn identifier(text: &str) -> String {
    text.trim_start().chars().take_while(|c| c.is_alphanumeric() || *c == '_').collect()
}

/// the first names of a `{...}` group, from after its opening brace
fn group_heads(group: &str) -> Result<Vec<String>, String> {
    let mut depth = 0;
    let mut parts = vec![String::new()];
    for c in group.chars() {
        match c {
            '{' => depth += 1,
            '}' if depth == 0 => return Ok(parts.iter().map(|part| identifier(part)).collect()),
            '}' => depth -= 1,
            ',' if depth == 0 => parts.push(String::new()),
            _ if depth == 0 => parts.last_mut().unwrap().push(c),
            _ => {}
        }
    }
    Err(format!("a group `crate::{{{}` is not closed", group.chars().take(40).collect::<String>()))
}

/// every name that follows `crate::` in the text, and the first names of each `crate::{...}` group
fn references(text: &str) -> Result<BTreeSet<String>, String> {
    let mut found = BTreeSet::new();
    let mut rest = text;
    while let Some(at) = rest.find("crate::") {
        let glued = rest[..at].chars().next_back().is_some_and(|c| c.is_alphanumeric() || c == '_');
        rest = &rest[at + "crate::".len()..];
        if glued {
            continue;
        }
        match rest.strip_prefix('{') {
            Some(group) => found.extend(group_heads(group)?),
            None => {
                found.insert(identifier(rest));
            }
        }
    }
    Ok(found)
}

/// each module of the folder, which lib.rs must declare, and the other modules that it names
fn read_graph(src: &Path) -> Result<Graph, String> {
    let place = |path: &Path, e: &dyn std::fmt::Display| format!("{}: {e}", path.display());
    let mut names = BTreeMap::new();
    for entry in std::fs::read_dir(src).map_err(|e| place(src, &e))? {
        let path = entry.map_err(|e| place(src, &e))?.path();
        if path.extension().is_some_and(|e| e == "rs") {
            let text = std::fs::read_to_string(&path).map_err(|e| place(&path, &e))?;
            let module = path.file_stem().unwrap().to_string_lossy().into_owned();
            names.insert(module, references(&text).map_err(|e| place(&path, &e))?);
        }
    }

    let lib = src.join("lib.rs");
    let text = std::fs::read_to_string(&lib).map_err(|e| place(&lib, &e))?;
    let declared: BTreeSet<String> = text
        .lines()
        .filter_map(|line| line.trim().trim_start_matches("pub ").strip_prefix("mod ")?.strip_suffix(';'))
        .map(|name| name.trim().to_string())
        .collect();
    let files: BTreeSet<String> = names.keys().filter(|m| *m != "lib" && *m != "main").cloned().collect();
    if declared.is_empty() || declared != files {
        return Err(format!("{} declares modules {declared:?} but the folder holds {files:?}", lib.display()));
    }

    // only modules count: not the crate's macros, nor a module naming itself
    Ok(names
        .iter()
        .filter(|(module, _)| files.contains(*module))
        .map(|(module, named)| {
            let imports = named.iter().filter(|name| *name != module && files.contains(*name)).cloned().collect();
            (module.clone(), imports)
        })
        .collect())
}

/// a circle of imports, from a module back to itself, if there is one
fn find_circle(graph: &Graph) -> Option<Vec<String>> {
    fn visit<'a>(module: &'a str, graph: &'a Graph, path: &mut Vec<&'a str>, done: &mut BTreeSet<&'a str>) -> Option<Vec<String>> {
        if let Some(at) = path.iter().position(|m| *m == module) {
            return Some(path[at..].iter().chain([&module]).map(|m| m.to_string()).collect());
        }
        if done.contains(module) {
            return None;
        }
        path.push(module);
        for next in graph.get(module).into_iter().flatten() {
            if let Some(circle) = visit(next, graph, path, done) {
                return Some(circle);
            }
        }
        path.pop();
        done.insert(module);
        None
    }
    let mut done = BTreeSet::new();
    graph.keys().find_map(|module| visit(module, graph, &mut Vec::new(), &mut done))
}

#[test]
fn the_project_import_graph_has_no_circle() {
    let graph = read_graph(&Path::new(env!("CARGO_MANIFEST_DIR")).join("src")).unwrap_or_else(|e| panic!("{e}"));
    for (module, imports) in &graph {
        println!("{module} -> {}", imports.iter().cloned().collect::<Vec<_>>().join(" "));
    }
    if let Some(circle) = find_circle(&graph) {
        panic!("the modules import each other in a circle: {}", circle.join(" -> "));
    }
    // the reader sees the imports: the report and the bench take the figures from their own module
    assert!(graph["report"].contains("figures") && graph["bench"].contains("figures"), "{graph:?}");
}

// the checker's own tests

fn graph(edges: &[(&str, &str)]) -> Graph {
    let mut graph = Graph::new();
    for (from, to) in edges {
        graph.entry(from.to_string()).or_default().insert(to.to_string());
        graph.entry(to.to_string()).or_default();
    }
    graph
}

/// a made-up src/ folder with lib.rs declaring every file given
fn source(name: &str, files: &[(&str, &str)]) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("padtab-import-graph-{}-{name}", std::process::id()));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    let lib: String = files.iter().map(|(module, _)| format!("pub mod {module};\n")).collect();
    std::fs::write(folder.join("lib.rs"), lib).unwrap();
    for (module, text) in files {
        std::fs::write(folder.join(format!("{module}.rs")), text).unwrap();
    }
    folder
}

#[test]
fn a_circle_is_reported() {
    let made_up = graph(&[("a", "b"), ("b", "c"), ("c", "a"), ("d", "a"), ("c", "e")]);
    let circle = find_circle(&made_up).expect("a -> b -> c -> a is not found");
    assert_eq!(circle.first(), circle.last());
    assert_eq!(circle.len(), 4, "{circle:?}");
    assert!(circle.windows(2).all(|pair| made_up[&pair[0]].contains(&pair[1])), "{circle:?}");

    // in source: a path, and a nested group of two lines that also names a macro
    let folder = source(
        "circle",
        &[
            ("report", "use crate::bench::EDGES;\n"),
            ("bench", "use crate::{\n    fail,\n    model::{self, Error},\n    report,\n};\n"),
            ("model", "macro_rules! fail { () => { $crate::model::Error } }\n"),
        ],
    );
    let read = read_graph(&folder).unwrap();
    assert_eq!(read, graph(&[("report", "bench"), ("bench", "model"), ("bench", "report")]));
    let circle = find_circle(&read).unwrap();
    assert!(circle == ["bench", "report", "bench"] || circle == ["report", "bench", "report"], "{circle:?}");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_graph_without_circle_passes() {
    assert_eq!(find_circle(&graph(&[("a", "b"), ("a", "c"), ("b", "d"), ("c", "d"), ("e", "a")])), None);
    let folder = source(
        "tree",
        &[("report", "use crate::{cli, figures::{self, BenchData}};\n"), ("figures", "// mycrate::report\n"), ("cli", "")],
    );
    let read = read_graph(&folder).unwrap();
    assert_eq!(read, graph(&[("report", "cli"), ("report", "figures")]));
    assert_eq!(find_circle(&read), None);
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_missing_or_garbled_source_folder_fails() {
    let missing = std::env::temp_dir().join(format!("padtab-import-graph-{}-none", std::process::id()));
    assert!(read_graph(&missing).is_err());

    let unclosed = source("unclosed", &[("a", "use crate::{b,\n"), ("b", "")]);
    assert!(read_graph(&unclosed).unwrap_err().contains("not closed"));
    let undeclared = source("undeclared", &[("a", "use crate::b;\n"), ("b", "")]);
    std::fs::write(undeclared.join("c.rs"), "use crate::a;\n").unwrap();
    assert!(read_graph(&undeclared).is_err());
    let no_file = source("nofile", &[("a", "")]);
    std::fs::write(no_file.join("lib.rs"), "pub mod a;\npub mod b;\n").unwrap();
    assert!(read_graph(&no_file).is_err());
    let no_lib = source("nolib", &[("a", "")]);
    std::fs::remove_file(no_lib.join("lib.rs")).unwrap();
    assert!(read_graph(&no_lib).is_err());
    let empty = source("empty", &[]);
    assert!(read_graph(&empty).is_err());
    let binary = source("binary", &[("a", "")]);
    std::fs::write(binary.join("a.rs"), [0xff, 0xfe, 0x00]).unwrap();
    assert!(read_graph(&binary).is_err());
    for folder in [unclosed, undeclared, no_file, no_lib, empty, binary] {
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
